/* hand-made cell groups of kinds that gucap does or does not take, for tests/test_bad_inputs.py */
library (cell_kinds) {
  cell (TBUFx1_UNIT) {
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "!EN";
    }
  }
  cell (PADx1_UNIT) {
    pin (A) {
      direction : input;
    }
    pin (PAD) {
      direction : inout;
      function : "A";
    }
  }
  cell (NAND2x1_UNIT) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
    }
  }
}
