/* nand2_1 from an earlier characterisation at tt, cut down to one pin and one table */
library ("wamul_tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("nand2_1") {
    area : 4.3792;
    pin ("A") {
      direction : input;
      capacitance : 0.0037;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.0908");
        }
      }
    }
  }
}
