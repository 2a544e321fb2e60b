/* Made up for tests/parasitics.test, not taken from any kit: every figure here is invented, to give
   OpenSTA and the load-pin reader the cell and pin names of Ovenwire's drivers and loads. The CLK
   rise and fall capacitances of the loads differ between cells and edges. The tests give each
   corner's copy that corner's voltage and temperature. */
library (parasitics_tiny) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.7;
    }
    pin (ENA) {
      direction : input;
      capacitance : 0.4;
    }
    pin (SE) {
      direction : input;
      capacitance : 0.4;
    }
    pin (GCLK) {
      direction : output;
      function : "CLK & (ENA | SE)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("24");
        }
        rise_transition (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("22");
        }
        fall_transition (scalar) {
          values ("18");
        }
      }
    }
  }
  cell (ICGx4_ASAP7_75t_R) {
    area : 0.35;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 1.1;
    }
    pin (ENA) {
      direction : input;
      capacitance : 0.4;
    }
    pin (SE) {
      direction : input;
      capacitance : 0.4;
    }
    pin (GCLK) {
      direction : output;
      function : "CLK & (ENA | SE)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("12");
        }
        cell_fall (scalar) {
          values ("19");
        }
        fall_transition (scalar) {
          values ("11");
        }
      }
    }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.3;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6128;
      rise_capacitance : 0.5874;
      fall_capacitance : 0.6128;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (QN) {
      direction : output;
    }
  }
  cell (SDFHx1_ASAP7_75t_R) {
    area : 0.3;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6633;
      rise_capacitance : 0.6421;
      fall_capacitance : 0.6633;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (SE) {
      direction : input;
      capacitance : 0.5;
    }
    pin (SI) {
      direction : input;
      capacitance : 0.5;
    }
    pin (QN) {
      direction : output;
    }
  }
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.3;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.7311;
      rise_capacitance : 0.7311;
      fall_capacitance : 0.6902;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.3;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.7248;
      rise_capacitance : 0.7015;
      fall_capacitance : 0.7248;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
    }
  }
}
