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
