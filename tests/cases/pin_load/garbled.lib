library (made_up) {
  capacitive_load_unit (1, ff);
  cell (afm_made_up) {
    pin (req_out) {
      direction : output;
      function : "!(req_in * join_b)";
    }
    pin (req_in) {
      direction