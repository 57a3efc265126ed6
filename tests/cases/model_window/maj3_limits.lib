/* Limits of a majority gate, written for the model window tests */
library (sumweigh_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (crtl_tg_maj3) {
    pin (A0) {
      direction : input;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.0125"); }
        fall_constraint (scalar) { values ("-0.0645"); }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.2055"); }
        fall_constraint (scalar) { values ("0.2352"); }
      }
    }
    pin (A1) {
      direction : input;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.0125"); }
        fall_constraint (scalar) { values ("-0.0645"); }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.2055"); }
        fall_constraint (scalar) { values ("0.2352"); }
      }
    }
    pin (A2) {
      direction : input;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.0125"); }
        fall_constraint (scalar) { values ("-0.0645"); }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.2055"); }
        fall_constraint (scalar) { values ("0.2352"); }
      }
    }
  }
}
