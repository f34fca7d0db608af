/* aoi21_1 from an earlier characterisation at tt, cut down to one pin */
library ("wamul_tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("aoi21_1") {
    area : 6.2560;
    pin ("B1") {
      direction : input;
      capacitance : 0.0024;
    }
  }
}
