/* Made-up driver view at tt, standing in for build/drivers/tt/ovenwire_drivers_tt.lib in the report tests */
library (ovenwire_drivers_tt) {
  capacitive_load_unit (1,ff);
  lu_table_template (delay_ICGx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2");
  }
  cell (ICGx1_ASAP7_75t_R) {
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("10, 40");
          index_2 ("1, 2");
          values ("101, 110", "120, 130");
        }
        rise_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("10, 40");
          index_2 ("1, 2");
          values ("105, 115", "125, 135");
        }
        cell_fall (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("10, 40");
          index_2 ("1, 2");
          values ("90, 100", "110, 120");
        }
        fall_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("10, 40");
          index_2 ("1, 2");
          values ("80, 90", "100, 110");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
