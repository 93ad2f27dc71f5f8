/* Mapping check test library with a domino OR4 marked dont_use */
library (map_gates_dont_use) {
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

  cell (domino_or4) {
    dont_use : true;
    area : 1;
    pin (CLK) { direction : input; }
    pin (IN0) { direction : input; }
    pin (IN1) { direction : input; }
    pin (IN2) { direction : input; }
    pin (IN3) { direction : input; }
    pin (OUT) { direction : output; function : "CLK & (IN0 | IN1 | IN2 | IN3)"; }
  }
}
