/* Made up for tests/mapping.test, not taken from any kit: every figure here is invented, to give
   Yosys and OpenSTA a small library with the cell and pin names that Ovenwire's libraries use. */
library (mapping_tiny) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
  operating_conditions (tiny_typical) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tiny_typical;
  lu_table_template (tiny_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.044;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("10, 18", \
                  "16, 24");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("10, 18", \
                  "16, 24");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.066;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("14, 22", \
                  "20, 28");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("14, 22", \
                  "20, 28");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("16, 24", \
                  "22, 30");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("16, 24", \
                  "22, 30");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.066;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("18, 26", \
                  "24, 32");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("18, 26", \
                  "24, 32");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.29;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("40, 48", \
                  "46, 54");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("40, 48", \
                  "46, 54");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (SDFHx1_ASAP7_75t_R) {
    area : 0.37;
    ff (IQ, IQN) {
      next_state : "(D & !SE) | (SI & SE)";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6;
    }
    pin (SE) {
      direction : input;
      capacitance : 0.7;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (SI) {
      direction : input;
      capacitance : 0.5;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("46, 54", \
                  "52, 60");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("46, 54", \
                  "52, 60");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.22;
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("36, 44", \
                  "42, 50");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("36, 44", \
                  "42, 50");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("30, 38", \
                  "36, 44");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("30, 38", \
                  "36, 44");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.22;
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("36, 44", \
                  "42, 50");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("36, 44", \
                  "42, 50");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("30, 38", \
                  "36, 44");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("30, 38", \
                  "36, 44");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
  }
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      max_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("24, 32", \
                  "30, 38");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("24, 32", \
                  "30, 38");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
      clock : true;
      capacitance : 0.7;
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.4;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.4;
    }
  }
  cell (ICGx4_ASAP7_75t_R) {
    area : 0.35;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      max_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("20, 28", \
                  "26, 34");
        }
        rise_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
        cell_fall (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("20, 28", \
                  "26, 34");
        }
        fall_transition (tiny_delay) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", \
                  "14, 26");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
      clock : true;
      capacitance : 0.7;
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.4;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.4;
    }
  }
}
