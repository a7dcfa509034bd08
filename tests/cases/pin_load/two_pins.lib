library (made_up) {
  capacitive_load_unit (1, ff);
  cell (afm_made_up) {
    pin (req_out) {
      direction : output;
      function : "!(req_in * join_b)";
    }
    pin (req_in) {
      direction : input;
      capacitance : 0.3902;
      rise_capacitance : 0.3411;
      fall_capacitance : 0.3902;
    }
    pin (join_b) {
      direction : input;
      capacitance : 0.3575;
      rise_capacitance : 0.3322;
      fall_capacitance : 0.3575;
    }
  }
}
