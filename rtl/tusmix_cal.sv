// Trim search for the mixer's bias DAC. A start request runs five
// successive-approximation steps from code 10000, each waiting 64 clocks for
// the bias and the detectors to settle before it keeps or clears its bit from
// CMP. Two trim registers take turns: the last step writes the result into the
// one not on show and then flips the single flop that picks it. EN low ends a
// search at once without a clock: CAL falls and CODE shows the committed trim
// register again, which the search never touched.
module tusmix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal
);

    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam int WAIT = 64;

    // control flops leave reset two clocks after both rst_n and EN are high
    logic clear_n;
    assign clear_n = rst_n & en;

    logic en_meta, en_sync;
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) {en_sync, en_meta} <= 2'b00;
        else {en_sync, en_meta} <= {en_meta, 1'b1};

    // start synchroniser; its history reads high until enabled, so a level
    // held across reset or EN rising is not a request
    logic start_meta, start_sync, start_last;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_sync, start_meta} <= 2'b00;
        else {start_sync, start_meta} <= {start_meta, start};

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) start_last <= 1'b1;
        else if (!en_sync) start_last <= 1'b1;
        else start_last <= start_sync;

    logic request;
    assign request = en_sync & start_sync & ~start_last;

    // search state
    logic       busy;
    logic [4:0] trial;
    logic [4:0] bit_mask;
    logic [5:0] count;
    logic       last_step;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            busy     <= 1'b0;
            bit_mask <= 5'b10000;
            count    <= '0;
        end else if (!busy) begin
            if (request) begin
                busy     <= 1'b1;
                bit_mask <= 5'b10000;
                count    <= '0;
            end
        end else if (count != 6'(WAIT - 1)) begin
            count <= count + 1'b1;
        end else begin
            count    <= '0;
            bit_mask <= bit_mask >> 1;
            if (bit_mask[0]) busy <= 1'b0;
        end

    // CMP high means IF above REF, so the bit under trial gives too much gain.
    // EN does not clear the trial register, which the commit below reads.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) trial <= RESET_CODE;
        else if (request & ~busy) trial <= 5'b10000;
        else if (busy & (count == 6'(WAIT - 1)))
            trial <= (cmp ? trial & ~bit_mask : trial) | (bit_mask >> 1);

    // The write is armed one clock ahead by a flop that EN does not clear, so
    // the hidden register takes all five bits on the next edge, and an EN fall
    // near that edge can only decide the flip of one flop: CODE shows either
    // the old or the new code. If EN falls within that last clock, bit 0 comes
    // from the comparator's last latched decision.
    assign last_step = busy & bit_mask[0] & (count == 6'(WAIT - 2));

    logic commit;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) commit <= 1'b0;
        else commit <= last_step;

    logic [4:0] result;
    assign result = cmp ? trial & ~5'b00001 : trial;

    logic       shown;
    logic [4:0] trim0, trim1;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim0 <= RESET_CODE;
            trim1 <= RESET_CODE;
        end else if (commit) begin
            if (shown) trim0 <= result;
            else trim1 <= result;
        end

    // The flip needs en_sync. A write left armed when EN falls with no clock
    // edge to follow lands on the first edge after EN rises, where en_sync is
    // still low, so it stays hidden instead of changing CODE without a request.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) shown <= 1'b0;
        else if (commit & en_sync) shown <= ~shown;

    assign cal  = busy;
    assign code = busy ? trial : shown ? trim1 : trim0;

endmodule
