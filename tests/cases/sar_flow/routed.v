module tusmix_cal (cal,
    clk,
    cmp,
    en,
    rst_n,
    start,
    code);
 output cal;
 input clk;
 input cmp;
 input en;
 input rst_n;
 input start;
 output [4:0] code;

 wire \trial[0] ;

 sg13g2_dfrbpq_1 \trial[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(cmp),
    .Q(\trial[0] ),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.A(\trial[0] ),
    .Y(code[0]));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_tiehi _2_ (.L_HI(cal));
endmodule
