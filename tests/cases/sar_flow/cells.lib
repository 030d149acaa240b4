library (excerpt) {
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) {
      direction : "output";
    }
  }
}
