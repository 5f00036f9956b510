/* a few cells of a standard-cell library, pins and storage only */
library (fanout_cells) {
  delay_model : table_lookup;
  cell (buf_1) {
    area : 5.4;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          values ("0.05, 0.08", \
                  "0.06, 0.09");
        }
      }
    }
  }
  cell (inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (and2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A&B";
    }
  }
  cell (tiehi) {
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (dfrbpq_1) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (sdfrbpq_1) {
    ff (IQ, IQN) {
      next_state : "(SCE*SCD)+(!SCE*D)";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (SCD) {
      direction : input;
    }
    pin (SCE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
    }
    test_cell () {
      pin (D) {
        direction : input;
      }
      pin (Q) {
        direction : output;
      }
    }
  }
}
