/* Mapping check test library: logic functions only, with no timing */
library (map_gates) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);

  cell (gate_inv) {
    area : 1;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }

  cell (gate_buf) {
    area : 2;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A"; }
  }

  cell (gate_nand2) {
    area : 2;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A & B)"; }
  }
}
