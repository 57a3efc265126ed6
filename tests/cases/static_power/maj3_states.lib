/* Liberty of crtl_tg_maj3 for tests/test_static_power.tcl, made up for the test: the eight E-high
   states at 180 uW and one E-low state, in the form that char/characterise.tcl writes */

library (static_power_case) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  cell (crtl_tg_maj3) {
    area : 2961.1;
    leakage_power () {
      value : 2.86567e+08;
      when : "!A0&!A1&!A2&!E&!Y&YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "!A0&!A1&!A2&E&!Y&YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "A0&!A1&!A2&E&!Y&YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "!A0&A1&!A2&E&!Y&YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "A0&A1&!A2&E&Y&!YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "!A0&!A1&A2&E&!Y&YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "A0&!A1&A2&E&Y&!YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "!A0&A1&A2&E&Y&!YB";
    }
    leakage_power () {
      value : 1.8e+08;
      when : "A0&A1&A2&E&Y&!YB";
    }
  }
}
