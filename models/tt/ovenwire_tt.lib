/* Ovenwire library at tt, the committed output of make models (commit 83a6ba5, 2026-12-20 04:24 UTC, on 6 cores): bin/ovenwire liberty from the project's own ngspice runs of every cell. CI characterises a sample of its cells again and signoff's rebuilt check holds this file to them. */
library (ovenwire_tt) {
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
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_ICGx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_ICGx4_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_DFFHQNx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_SDFHx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_DLLx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_DHLx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_INVx1_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_NAND2xp5_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_BUFx2_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26244;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.232, 16.397, 22.378, 34.117, 57.48, 104.14, 197.4", \
            "14.573, 17.748, 23.745, 35.507, 58.89, 105.55, 198.82", \
            "17.165, 20.349, 26.374, 38.146, 61.559, 108.23, 201.51", \
            "20.574, 23.91, 30.111, 41.914, 65.328, 112.04, 205.33", \
            "25.19, 28.497, 34.691, 46.759, 70.288, 117.01, 210.33", \
            "31.303, 34.681, 40.847, 52.816, 76.501, 123.46, 216.79", \
            "38.906, 42.613, 48.903, 60.88, 84.529, 131.45, 225.09" \
          );
        }
        rise_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.9936, 16.224, 28.821, 54.207, 105.14, 207.16, 411.19", \
            "10.025, 16.25, 28.838, 54.217, 105.16, 207.17, 411.14", \
            "10.233, 16.373, 28.899, 54.24, 105.17, 207.17, 411.14", \
            "10.901, 16.981, 29.381, 54.565, 105.26, 207.14, 411.11", \
            "11.441, 17.409, 29.928, 55.006, 105.7, 207.48, 411.22", \
            "12.802, 18.382, 30.35, 55.343, 106.07, 207.83, 411.58", \
            "15.506, 20.599, 31.9, 56.389, 106.49, 208.26, 411.96" \
          );
        }
        cell_fall (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.697, 15.365, 20.403, 30.278, 49.934, 89.174, 167.67", \
            "14.108, 16.79, 21.838, 31.731, 51.398, 90.649, 169.14", \
            "17.039, 19.73, 24.798, 34.693, 54.374, 93.648, 172.15", \
            "21.513, 24.34, 29.509, 39.425, 59.098, 98.383, 176.91", \
            "27.673, 30.633, 35.915, 45.997, 65.727, 105.03, 183.56", \
            "36.261, 39.427, 44.867, 54.984, 74.79, 114.24, 192.75", \
            "48.342, 51.943, 57.726, 67.996, 87.852, 127.25, 205.99" \
          );
        }
        fall_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.9181, 12.776, 22.599, 42.406, 82.229, 161.96, 321.55", \
            "7.9358, 12.789, 22.604, 42.408, 82.241, 161.93, 321.55", \
            "8.0884, 12.863, 22.635, 42.412, 82.217, 161.96, 321.55", \
            "8.8475, 13.515, 23.06, 42.645, 82.269, 161.93, 321.42", \
            "9.8288, 14.375, 23.839, 43.195, 82.622, 162.19, 321.56", \
            "11.491, 15.835, 24.904, 44.007, 83.144, 162.53, 321.81", \
            "14.144, 18.323, 26.963, 45.356, 84.018, 163.06, 322.25" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_clock_pin : true;
      clock : true;
      capacitance : 2.1101;
      rise_capacitance : 2.1042;
      fall_capacitance : 2.1101;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.42172;
      rise_capacitance : 0.42172;
      fall_capacitance : 0.42149;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.41431;
      rise_capacitance : 0.41343;
      fall_capacitance : 0.41431;
    }
  }
  cell (ICGx4_ASAP7_75t_R) {
    area : 0.30618;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.947, 19.163, 22.853, 29.321, 41.396, 65.014, 112.03", \
            "18.402, 20.616, 24.312, 30.772, 42.856, 66.49, 113.5", \
            "21.352, 23.552, 27.241, 33.708, 45.798, 69.447, 116.46", \
            "26.805, 29.027, 32.726, 39.199, 51.288, 74.959, 121.99", \
            "34.538, 36.866, 40.69, 47.333, 59.545, 83.19, 130.22", \
            "44.948, 47.518, 51.522, 58.19, 70.424, 94.236, 141.32", \
            "58.127, 61.203, 65.72, 72.723, 84.963, 108.66, 155.73" \
          );
        }
        rise_transition (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.6957, 11.905, 18.166, 30.685, 56.061, 107.42, 210.74", \
            "8.72, 11.932, 18.193, 30.713, 56.068, 107.4, 210.79", \
            "8.7792, 12.003, 18.246, 30.747, 56.107, 107.43, 210.81", \
            "9.3422, 12.452, 18.57, 30.917, 56.176, 107.44, 210.81", \
            "10.734, 13.743, 19.742, 31.841, 56.754, 107.76, 210.85", \
            "13.447, 16.146, 21.706, 33.346, 57.822, 108.39, 211.27", \
            "17.618, 20.492, 25.541, 36.252, 59.674, 109.41, 211.81" \
          );
        }
        cell_fall (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.029, 19.004, 22.22, 27.753, 37.97, 57.866, 97.413", \
            "18.472, 20.441, 23.656, 29.175, 39.398, 59.286, 98.849", \
            "21.513, 23.469, 26.682, 32.218, 42.424, 62.327, 101.88", \
            "27.603, 29.563, 32.782, 38.323, 48.537, 68.413, 107.99", \
            "37.056, 39.223, 42.682, 48.453, 58.734, 78.592, 118.15", \
            "50.271, 52.742, 56.565, 62.661, 73.286, 93.251, 132.72", \
            "68.419, 71.346, 75.737, 82.441, 93.446, 113.56, 153.03" \
          );
        }
        fall_transition (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.4596, 9.9768, 14.892, 24.725, 44.605, 85.002, 166.55", \
            "7.4653, 9.982, 14.897, 24.725, 44.636, 84.984, 166.54", \
            "7.4988, 10.035, 14.922, 24.729, 44.608, 84.99, 166.55", \
            "7.9327, 10.392, 15.195, 24.867, 44.674, 85.03, 166.55", \
            "9.7563, 12.124, 16.805, 26.108, 45.412, 85.359, 166.52", \
            "12.671, 15.015, 19.565, 28.46, 47.279, 86.47, 167.07", \
            "17.092, 19.464, 23.872, 32.371, 50.269, 88.694, 168.24" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_clock_pin : true;
      clock : true;
      capacitance : 2.1123;
      rise_capacitance : 2.1059;
      fall_capacitance : 2.1123;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.42163;
      rise_capacitance : 0.42163;
      fall_capacitance : 0.42162;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.41447;
      rise_capacitance : 0.41335;
      fall_capacitance : 0.41447;
    }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.914, 53.982, 62.215, 75.92, 100.2, 147.13, 240.51", \
            "50.388, 55.457, 63.685, 77.366, 101.64, 148.58, 241.96", \
            "53.386, 58.456, 66.694, 80.366, 104.62, 151.57, 244.93", \
            "59.059, 64.125, 72.355, 86.024, 110.23, 157.18, 250.56", \
            "67.838, 72.903, 81.129, 94.807, 119.03, 165.87, 259.28", \
            "80.148, 85.212, 93.422, 107.11, 131.39, 178.22, 271.54", \
            "97.13, 102.21, 110.43, 124.15, 148.51, 195.4, 288.61" \
          );
        }
        rise_transition (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.438, 25.536, 38.132, 62.222, 110.98, 210.65, 413.05", \
            "18.436, 25.538, 38.129, 62.224, 110.99, 210.66, 413.05", \
            "18.456, 25.541, 38.129, 62.215, 110.99, 210.64, 413.05", \
            "18.502, 25.579, 38.138, 62.22, 111, 210.66, 413.04", \
            "18.567, 25.648, 38.222, 62.243, 111.01, 210.65, 413.08", \
            "18.568, 25.705, 38.304, 62.371, 111.06, 210.64, 413.1", \
            "18.577, 25.723, 38.458, 62.386, 111.38, 210.72, 413.02" \
          );
        }
        cell_fall (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.193, 53.725, 62.446, 75.423, 97.035, 137.13, 215.93", \
            "49.695, 55.221, 63.929, 76.89, 98.5, 138.59, 217.38", \
            "52.706, 58.233, 66.955, 79.901, 101.49, 141.6, 220.38", \
            "58.442, 63.969, 72.688, 85.646, 107.19, 147.31, 226.12", \
            "67.414, 72.929, 81.635, 94.638, 116.2, 156.22, 235.07", \
            "80.077, 85.593, 94.3, 107.32, 128.96, 168.93, 247.75", \
            "97.782, 103.27, 111.97, 125.01, 146.75, 186.81, 265.51" \
          );
        }
        fall_transition (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.642, 26.06, 36.411, 55.234, 92.412, 168.94, 326.53", \
            "19.641, 26.06, 36.413, 55.24, 92.41, 169, 326.43", \
            "19.661, 26.078, 36.416, 55.248, 92.415, 168.94, 326.42", \
            "19.752, 26.159, 36.466, 55.25, 92.42, 168.97, 326.52", \
            "19.809, 26.238, 36.596, 55.313, 92.418, 168.96, 326.51", \
            "19.943, 26.375, 36.735, 55.525, 92.537, 168.96, 326.44", \
            "19.989, 26.436, 36.743, 55.471, 92.7, 169.15, 326.53" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.46993;
      rise_capacitance : 0.46942;
      rise_capacitance_range (0.46942, 0.46942);
      fall_capacitance : 0.46993;
      fall_capacitance_range (0.46991, 0.46993);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.56041;
      rise_capacitance : 0.56041;
      fall_capacitance : 0.54583;
    }
  }
  cell (SDFHx1_ASAP7_75t_R) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      next_state : "(SE * SI) + (!SE * D)";
      clocked_on : "CLK";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.532, 55.634, 63.903, 77.634, 101.96, 148.94, 242.32", \
            "52.002, 57.111, 65.373, 79.082, 103.41, 150.4, 243.76", \
            "55.002, 60.111, 68.384, 82.091, 106.4, 153.37, 246.74", \
            "60.733, 65.839, 74.103, 87.802, 112.06, 159.03, 252.42", \
            "69.713, 74.822, 83.084, 96.787, 121.07, 167.95, 261.33", \
            "82.295, 87.406, 95.664, 109.38, 133.71, 180.56, 273.89", \
            "99.667, 104.78, 113.04, 126.78, 151.2, 198.09, 291.34" \
          );
        }
        rise_transition (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.712, 25.776, 38.33, 62.392, 111.16, 210.79, 413.11", \
            "18.709, 25.775, 38.326, 62.387, 111.15, 210.79, 413.19", \
            "18.725, 25.78, 38.328, 62.386, 111.16, 210.78, 413.19", \
            "18.781, 25.819, 38.342, 62.384, 111.16, 210.77, 413.08", \
            "18.847, 25.902, 38.377, 62.414, 111.16, 210.78, 413.13", \
            "18.851, 25.862, 38.574, 62.516, 111.2, 210.79, 413.19", \
            "18.863, 25.898, 38.486, 62.549, 111.46, 210.91, 413.16" \
          );
        }
        cell_fall (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.333, 55.866, 64.539, 77.526, 99.194, 139.34, 218.16", \
            "51.772, 57.317, 65.99, 78.967, 100.66, 140.81, 219.62", \
            "54.721, 60.275, 68.978, 81.965, 103.64, 143.79, 222.61", \
            "60.438, 66, 74.713, 87.72, 109.36, 149.54, 228.37", \
            "69.537, 75.094, 83.804, 96.856, 118.54, 158.62, 237.49", \
            "82.455, 88, 96.715, 109.78, 131.54, 171.59, 250.46", \
            "100.49, 106.03, 114.73, 127.83, 149.66, 189.81, 268.51" \
          );
        }
        fall_transition (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.988, 26.302, 36.608, 55.461, 92.657, 169.21, 326.76", \
            "19.963, 26.287, 36.595, 55.448, 92.666, 169.21, 326.74", \
            "19.964, 26.29, 36.596, 55.456, 92.66, 169.27, 326.72", \
            "20.04, 26.356, 36.64, 55.455, 92.673, 169.26, 326.7", \
            "20.056, 26.439, 36.783, 55.511, 92.662, 169.21, 326.71", \
            "20.283, 26.58, 36.947, 55.736, 92.782, 169.27, 326.78", \
            "20.321, 26.658, 36.951, 55.722, 92.977, 169.34, 326.78" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.46885;
      rise_capacitance : 0.4688;
      rise_capacitance_range (0.46879, 0.4688);
      fall_capacitance : 0.46885;
      fall_capacitance_range (0.46884, 0.46885);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53219;
      rise_capacitance : 0.53219;
      fall_capacitance : 0.52856;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0518;
      rise_capacitance : 1.0518;
      fall_capacitance : 1.0476;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.56767;
      rise_capacitance : 0.56767;
      fall_capacitance : 0.56411;
    }
  }
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.514, 33.322, 40.008, 52.153, 75.64, 122.38, 215.81", \
            "30.995, 34.811, 41.498, 53.626, 77.108, 123.85, 217.29", \
            "34.087, 37.906, 44.611, 56.738, 80.21, 126.96, 220.39", \
            "39.989, 43.802, 50.499, 62.643, 86.066, 132.81, 226.25", \
            "49.178, 53.007, 59.747, 71.921, 95.394, 142.07, 235.51", \
            "61.981, 65.87, 72.653, 84.912, 108.43, 155.12, 248.55", \
            "79.326, 83.306, 90.198, 102.53, 126.12, 172.9, 266.24" \
          );
        }
        rise_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.614, 18.982, 31.329, 56.203, 106.61, 208.41, 412.88", \
            "12.612, 18.98, 31.328, 56.2, 106.6, 208.4, 412.89", \
            "12.629, 18.991, 31.322, 56.199, 106.61, 208.39, 412.9", \
            "12.7, 19.032, 31.348, 56.205, 106.62, 208.39, 412.94", \
            "12.866, 19.271, 31.532, 56.278, 106.64, 208.4, 412.98", \
            "13.324, 19.61, 31.9, 56.582, 106.78, 208.44, 412.92", \
            "14.233, 20.432, 32.559, 57.187, 107.2, 208.59, 412.98" \
          );
        }
        cell_fall (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.87, 47.535, 53.613, 64.272, 84.194, 123.56, 202.12", \
            "45.346, 49.013, 55.083, 65.724, 85.647, 125.02, 203.58", \
            "48.429, 52.095, 58.18, 68.82, 88.716, 128.11, 206.67", \
            "54.292, 57.956, 64.03, 74.647, 94.509, 133.88, 212.46", \
            "63.087, 66.753, 72.825, 83.449, 103.34, 142.64, 221.25", \
            "75.15, 78.823, 84.897, 95.55, 115.47, 154.76, 233.32", \
            "91.281, 94.954, 101.03, 111.69, 131.69, 171.04, 249.53" \
          );
        }
        fall_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.798, 16.835, 26.419, 45.418, 84.077, 162.72, 321.44", \
            "11.799, 16.838, 26.42, 45.412, 84.075, 162.72, 321.44", \
            "11.825, 16.847, 26.423, 45.399, 84.077, 162.73, 321.33", \
            "11.886, 16.914, 26.445, 45.416, 84.076, 162.73, 321.31", \
            "11.882, 16.93, 26.514, 45.417, 84.074, 162.74, 321.38", \
            "11.913, 16.947, 26.48, 45.49, 84.098, 162.73, 321.38", \
            "11.911, 16.963, 26.485, 45.518, 84.214, 162.84, 321.46" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.423, 26.202, 32.869, 45.003, 68.512, 115.3, 208.76", \
            "23.7, 27.482, 34.132, 46.272, 69.782, 116.56, 210.01", \
            "25.901, 29.678, 36.344, 48.465, 71.978, 118.76, 212.22", \
            "29.994, 33.778, 40.447, 52.582, 76.091, 122.89, 216.36", \
            "36.709, 40.618, 47.423, 59.651, 83.186, 129.99, 223.47", \
            "46.539, 50.675, 57.686, 70.036, 93.693, 140.53, 234.02", \
            "59.683, 64.348, 71.822, 84.435, 108.17, 155.05, 248.59" \
          );
        }
        rise_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.615, 18.913, 31.221, 56.097, 106.53, 208.4, 412.89", \
            "12.615, 18.914, 31.226, 56.097, 106.53, 208.39, 412.96", \
            "12.636, 18.93, 31.23, 56.105, 106.52, 208.39, 412.95", \
            "12.844, 19.084, 31.309, 56.139, 106.54, 208.39, 412.92", \
            "13.717, 19.875, 31.902, 56.525, 106.77, 208.45, 412.93", \
            "15.294, 21.368, 33.217, 57.404, 107.26, 208.71, 413.08", \
            "18.552, 24.376, 35.799, 59.015, 108.35, 209.23, 413.36" \
          );
        }
        cell_fall (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.759, 29.458, 35.629, 46.229, 66.165, 105.56, 184.11", \
            "26.917, 30.621, 36.78, 47.383, 67.323, 106.72, 185.27", \
            "29.117, 32.815, 38.988, 49.587, 69.544, 108.95, 187.52", \
            "33.49, 37.184, 43.355, 53.969, 73.952, 113.35, 191.94", \
            "40.953, 44.81, 51.142, 61.839, 81.83, 121.25, 199.86", \
            "51.924, 56.098, 62.765, 73.75, 93.897, 133.36, 211.98", \
            "67.475, 72.207, 79.448, 90.88, 111.22, 150.72, 229.41" \
          );
        }
        fall_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.829, 16.91, 26.45, 45.429, 84.046, 162.69, 321.45", \
            "11.829, 16.916, 26.453, 45.438, 84.047, 162.68, 321.45", \
            "11.868, 16.938, 26.458, 45.43, 84.047, 162.69, 321.45", \
            "12.009, 17.058, 26.528, 45.455, 84.047, 162.69, 321.45", \
            "13.07, 18.047, 27.355, 45.969, 84.322, 162.75, 321.39", \
            "14.814, 19.843, 28.975, 47.352, 85.2, 163.29, 321.71", \
            "17.931, 23.009, 31.892, 49.614, 86.784, 164.1, 322.05" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.47034;
      rise_capacitance : 0.47014;
      rise_capacitance_range (0.47014, 0.47014);
      fall_capacitance : 0.47034;
      fall_capacitance_range (0.47025, 0.47034);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55798;
      rise_capacitance : 0.55798;
      fall_capacitance : 0.54281;
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.98, 40.73, 47.363, 59.513, 83.029, 129.81, 223.27", \
            "38.451, 42.204, 48.834, 60.963, 84.483, 131.28, 224.71", \
            "41.478, 45.23, 51.872, 63.995, 87.495, 134.28, 227.75", \
            "47.161, 50.912, 57.539, 69.649, 93.093, 139.9, 233.37", \
            "55.54, 59.299, 65.938, 78.05, 101.53, 148.25, 241.74", \
            "67.261, 71.017, 77.673, 89.816, 113.3, 159.99, 253.42", \
            "82.978, 86.74, 93.39, 105.54, 129.11, 175.84, 269.18" \
          );
        }
        rise_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.577, 18.901, 31.223, 56.09, 106.53, 208.36, 412.92", \
            "12.577, 18.901, 31.22, 56.096, 106.53, 208.31, 412.94", \
            "12.595, 18.907, 31.225, 56.084, 106.53, 208.36, 412.87", \
            "12.62, 18.917, 31.222, 56.09, 106.53, 208.31, 412.93", \
            "12.603, 18.984, 31.263, 56.095, 106.53, 208.34, 412.93", \
            "12.655, 19.018, 31.403, 56.186, 106.57, 208.35, 412.95", \
            "12.624, 18.999, 31.378, 56.414, 106.58, 208.4, 412.95" \
          );
        }
        cell_fall (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.612, 38.311, 44.426, 55.08, 75.009, 114.37, 192.93", \
            "36.095, 39.795, 45.903, 56.537, 76.461, 115.83, 194.38", \
            "39.095, 42.794, 48.909, 59.521, 79.423, 118.79, 197.36", \
            "44.661, 48.357, 54.465, 65.094, 84.936, 124.31, 202.87", \
            "53.357, 57.07, 63.193, 73.85, 93.737, 133.01, 211.59", \
            "65.917, 69.656, 75.805, 86.497, 106.46, 145.74, 224.27", \
            "83.502, 87.346, 93.569, 104.36, 124.39, 163.76, 242.21" \
          );
        }
        fall_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.849, 16.871, 26.437, 45.416, 84.073, 162.74, 321.4", \
            "11.849, 16.87, 26.439, 45.416, 84.075, 162.74, 321.4", \
            "11.872, 16.877, 26.439, 45.419, 84.07, 162.74, 321.48", \
            "11.95, 16.942, 26.471, 45.423, 84.077, 162.71, 321.43", \
            "12.09, 17.102, 26.604, 45.508, 84.099, 162.74, 321.46", \
            "12.437, 17.362, 26.789, 45.696, 84.239, 162.78, 321.47", \
            "13.231, 18.036, 27.344, 46.055, 84.591, 162.97, 321.46" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.337, 26.116, 32.78, 44.909, 68.411, 115.19, 208.64", \
            "23.595, 27.377, 34.024, 46.158, 69.663, 116.44, 209.89", \
            "25.787, 29.563, 36.224, 48.34, 71.851, 118.64, 212.07", \
            "29.896, 33.68, 40.346, 52.475, 75.979, 122.78, 216.23", \
            "36.624, 40.535, 47.336, 59.561, 83.09, 129.9, 223.36", \
            "46.446, 50.586, 57.596, 69.945, 93.591, 140.44, 233.89", \
            "59.564, 64.236, 71.712, 84.327, 108.05, 154.93, 248.45" \
          );
        }
        rise_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.571, 18.876, 31.187, 56.07, 106.5, 208.35, 412.93", \
            "12.571, 18.877, 31.191, 56.071, 106.5, 208.35, 412.94", \
            "12.6, 18.888, 31.197, 56.072, 106.5, 208.33, 412.95", \
            "12.825, 19.055, 31.271, 56.107, 106.5, 208.36, 412.94", \
            "13.68, 19.833, 31.884, 56.498, 106.73, 208.42, 412.96", \
            "15.266, 21.337, 33.186, 57.373, 107.23, 208.69, 413.12", \
            "18.504, 24.36, 35.731, 59.242, 108.33, 209.18, 413.34" \
          );
        }
        cell_fall (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.67, 29.371, 35.547, 46.153, 66.087, 105.48, 184.03", \
            "26.848, 30.553, 36.717, 47.325, 67.259, 106.66, 185.23", \
            "29.055, 32.753, 38.931, 49.53, 69.484, 108.9, 187.47", \
            "33.421, 37.114, 43.288, 53.906, 73.876, 113.31, 191.89", \
            "40.871, 44.727, 51.063, 61.765, 81.747, 121.17, 199.78", \
            "51.828, 55.998, 62.674, 73.661, 93.803, 133.25, 211.89", \
            "67.355, 72.09, 79.338, 90.757, 111.11, 150.61, 229.33" \
          );
        }
        fall_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.799, 16.887, 26.432, 45.42, 84.002, 162.67, 321.47", \
            "11.802, 16.89, 26.428, 45.42, 84.027, 162.68, 321.47", \
            "11.835, 16.911, 26.437, 45.41, 84.029, 162.69, 321.47", \
            "11.988, 17.021, 26.505, 45.43, 84.03, 162.69, 321.46", \
            "13.022, 18.022, 27.331, 45.945, 84.276, 162.76, 321.44", \
            "14.77, 19.808, 28.968, 47.328, 85.187, 163.24, 321.73", \
            "17.871, 22.956, 31.841, 49.518, 86.766, 164.13, 322.03" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.46873;
      rise_capacitance : 0.46826;
      rise_capacitance_range (0.46825, 0.46826);
      fall_capacitance : 0.46873;
      fall_capacitance_range (0.46853, 0.46873);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55185;
      rise_capacitance : 0.55185;
      fall_capacitance : 0.53666;
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.75, 9.7667, 15.681, 27.402, 50.77, 97.459, 190.82", \
            "8.2687, 11.294, 17.232, 28.982, 52.372, 99.067, 192.42", \
            "11.278, 14.437, 20.383, 32.163, 55.581, 102.3, 195.69", \
            "15.652, 20.16, 26.776, 38.563, 62.018, 108.78, 202.15", \
            "21.633, 28.274, 37.841, 51.444, 74.937, 121.72, 215.16", \
            "29.611, 39.304, 53.39, 73.169, 100.79, 147.67, 241.13", \
            "40.192, 53.908, 74.467, 103.54, 143.77, 199.47, 293.14" \
          );
        }
        rise_transition (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.8573, 15.246, 28.026, 53.579, 104.7, 206.93, 411.42", \
            "9.3148, 15.382, 28.026, 53.583, 104.69, 206.94, 411.43", \
            "11.302, 16.775, 28.643, 53.609, 104.68, 206.94, 411.33", \
            "16.349, 21.155, 31.821, 55.267, 104.89, 206.94, 411.42", \
            "24.147, 30.781, 40.899, 61.997, 108.53, 207.51, 411.32", \
            "35.535, 45.379, 59.468, 80.418, 122.35, 215.07, 412.67", \
            "52.751, 66.95, 87.605, 116.85, 159.24, 243.12, 428.08" \
          );
        }
        cell_fall (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.022, 8.5446, 13.501, 23.346, 42.985, 82.247, 160.76", \
            "7.5123, 10.057, 15.027, 24.885, 44.538, 83.813, 162.32", \
            "10.244, 13.133, 18.136, 27.989, 47.649, 86.93, 165.44", \
            "14.076, 18.24, 24.352, 34.297, 53.922, 93.173, 171.72", \
            "19.303, 25.345, 34.162, 46.724, 66.619, 105.78, 184.22", \
            "26.141, 34.959, 47.782, 65.945, 91.449, 131.26, 209.5", \
            "35.055, 47.442, 66.076, 92.599, 129.5, 180.9, 260.54" \
          );
        }
        fall_transition (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.8906, 11.865, 21.815, 41.714, 81.511, 161.18, 320.42", \
            "7.4377, 12.087, 21.818, 41.712, 81.523, 161.17, 320.32", \
            "9.4375, 13.575, 22.652, 41.875, 81.52, 161.17, 320.35", \
            "13.728, 17.934, 25.989, 43.841, 82, 161.14, 320.35", \
            "20.343, 25.98, 34.9, 50.899, 86.312, 162.29, 320.4", \
            "30.844, 38.771, 50.622, 68.84, 100.73, 171.21, 322.81", \
            "47.603, 58.807, 75.284, 99.787, 136.41, 200.5, 340.99" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61491;
      rise_capacitance : 0.61491;
      fall_capacitance : 0.61478;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.029, 14.471, 23.278, 40.789, 75.651, 145.12, 283.8", \
            "11.562, 16.032, 24.85, 42.394, 77.308, 146.85, 285.6", \
            "14.711, 19.192, 28.04, 45.608, 80.598, 150.27, 289.16", \
            "20.543, 25.596, 34.465, 52.055, 87.109, 156.98, 296.11", \
            "28.971, 36.245, 47.224, 65.001, 100.09, 170.11, 309.67", \
            "40.682, 51.309, 67.231, 90.288, 126.07, 196.16, 336.07", \
            "57.053, 72.234, 95.364, 128.93, 176.32, 248.21, 388.27" \
          );
        }
        rise_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.654, 24.234, 43.4, 81.735, 158.37, 311.62, 618.12", \
            "14.783, 24.238, 43.403, 81.73, 158.38, 311.61, 618.05", \
            "16.113, 24.99, 43.542, 81.734, 158.38, 311.62, 618.08", \
            "20.374, 28.353, 45.634, 82.299, 158.38, 311.64, 618.12", \
            "29.504, 37.534, 53.057, 87.071, 159.84, 311.63, 618.12", \
            "43.381, 54.662, 71.885, 102.54, 169.97, 314.97, 618.13", \
            "63.504, 80.092, 104.67, 140.54, 201.51, 335.83, 625.14" \
          );
        }
        cell_fall (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.4275, 13.79, 22.467, 39.783, 74.386, 143.58, 281.96", \
            "10.613, 15.005, 23.693, 41.022, 75.637, 144.83, 283.21", \
            "12.851, 17.269, 25.996, 43.357, 78.001, 147.21, 285.6", \
            "16.423, 21.559, 30.524, 47.919, 82.636, 151.9, 290.29", \
            "21.671, 28.284, 38.937, 57.025, 91.749, 161.15, 299.65", \
            "28.396, 37.771, 51.873, 73.684, 110.03, 179.4, 318.1", \
            "36.191, 49.75, 69.828, 99.001, 143.2, 216.06, 354.7" \
          );
        }
        fall_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.887, 21.84, 39.752, 75.576, 147.22, 290.53, 577.12", \
            "13.002, 21.848, 39.752, 75.567, 147.23, 290.51, 577.1", \
            "13.874, 22.441, 39.956, 75.576, 147.22, 290.53, 577.05", \
            "16.775, 24.642, 41.42, 76.207, 147.23, 290.51, 577.08", \
            "22.471, 30.892, 46.502, 79.535, 148.7, 290.57, 577.07", \
            "32.924, 42.546, 59.391, 90.441, 155.87, 293.76, 577.24", \
            "51.23, 63.028, 82.763, 116.48, 178.61, 308.58, 583.85" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.3745, 13.9, 22.757, 40.295, 75.174, 144.65, 283.31", \
            "10.818, 15.386, 24.288, 41.881, 76.828, 146.38, 285.11", \
            "13.884, 18.446, 27.395, 45.047, 80.089, 149.79, 288.66", \
            "19.287, 24.742, 33.711, 51.405, 86.551, 156.46, 295.63", \
            "26.892, 34.776, 46.269, 64.241, 99.435, 169.54, 309.13", \
            "37.411, 48.919, 65.609, 89.275, 125.31, 195.49, 335.5", \
            "51.895, 68.425, 92.694, 127.19, 175.27, 247.45, 387.62" \
          );
        }
        rise_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.249, 22.824, 41.975, 80.272, 156.89, 310.09, 616.51", \
            "13.326, 22.823, 41.976, 80.275, 156.89, 310.07, 616.52", \
            "14.763, 23.53, 42.068, 80.281, 156.87, 310.08, 616.52", \
            "19.302, 27.023, 44.154, 80.784, 156.89, 310.11, 616.47", \
            "28.471, 36.576, 51.705, 85.541, 158.31, 310.1, 616.52", \
            "41.886, 53.698, 71.044, 101.22, 168.42, 313.31, 616.49", \
            "61.699, 78.667, 103.76, 139.59, 200.3, 334.24, 623.45" \
          );
        }
        cell_fall (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.2023, 13.611, 22.309, 39.643, 74.254, 143.45, 281.82", \
            "10.539, 14.989, 23.718, 41.049, 75.684, 144.89, 283.28", \
            "13.338, 17.805, 26.583, 43.941, 78.547, 147.77, 286.15", \
            "17.857, 23.449, 32.365, 49.779, 84.392, 153.53, 291.94", \
            "23.897, 31.79, 43.514, 61.504, 96.181, 165.29, 303.46", \
            "31.613, 42.868, 59.525, 83.61, 119.78, 188.98, 327.09", \
            "41.025, 56.837, 80.586, 114.95, 163.8, 236.34, 374.57" \
          );
        }
        fall_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.887, 21.84, 39.752, 75.576, 147.23, 290.49, 577.12", \
            "13.025, 21.84, 39.752, 75.568, 147.22, 290.5, 577.07", \
            "14.556, 22.707, 39.928, 75.57, 147.22, 290.49, 577.12", \
            "19.021, 26.278, 42.222, 76.255, 147.22, 290.51, 577.06", \
            "26.523, 35.209, 49.818, 81.342, 148.97, 290.53, 577.05", \
            "38.337, 49.431, 67.18, 97.075, 159.62, 294.41, 577.12", \
            "57.352, 72.17, 95.281, 131.29, 191.54, 316.3, 585.41" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48873;
      rise_capacitance : 0.48873;
      fall_capacitance : 0.47799;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51523;
      rise_capacitance : 0.51523;
      fall_capacitance : 0.51504;
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.706, 17.719, 21.154, 27.36, 39.257, 62.765, 109.64", \
            "17.189, 19.196, 22.631, 28.826, 40.73, 64.245, 111.13", \
            "20.224, 22.216, 25.637, 31.843, 43.736, 67.264, 114.15", \
            "25.954, 27.97, 31.401, 37.6, 49.504, 73.021, 119.93", \
            "34.413, 36.59, 40.165, 46.481, 58.43, 81.912, 128.83", \
            "46.088, 48.567, 52.429, 58.873, 70.853, 94.414, 141.29", \
            "61.555, 64.571, 69.037, 75.92, 87.99, 111.52, 158.36" \
          );
        }
        rise_transition (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.8812, 10.925, 17.048, 29.537, 54.937, 106.25, 209.3", \
            "7.8835, 10.93, 17.053, 29.539, 54.938, 106.26, 209.32", \
            "7.9238, 10.978, 17.083, 29.549, 54.944, 106.26, 209.31", \
            "8.4939, 11.4, 17.368, 29.692, 54.982, 106.26, 209.31", \
            "10.072, 12.903, 18.58, 30.537, 55.471, 106.46, 209.36", \
            "12.812, 15.525, 20.874, 32.24, 56.551, 107, 209.61", \
            "17.036, 19.871, 24.964, 35.479, 58.614, 108.15, 210.1" \
          );
        }
        cell_fall (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.106, 19.07, 22.275, 27.773, 37.949, 57.788, 97.18", \
            "18.601, 20.56, 23.766, 29.259, 39.425, 59.262, 98.694", \
            "21.699, 23.647, 26.85, 32.362, 42.529, 62.361, 101.79", \
            "27.847, 29.804, 33.013, 38.537, 48.721, 68.523, 107.97", \
            "37.38, 39.538, 42.989, 48.737, 58.996, 78.814, 118.17", \
            "50.486, 52.96, 56.785, 62.878, 73.481, 93.386, 132.72", \
            "67.918, 70.85, 75.289, 82.024, 93.021, 113.08, 152.44" \
          );
        }
        fall_transition (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.5059, 9.9897, 14.837, 24.517, 44.155, 83.996, 164.46", \
            "7.5081, 10, 14.842, 24.522, 44.148, 84.005, 164.47", \
            "7.5624, 10.05, 14.877, 24.534, 44.153, 84.004, 164.4", \
            "7.9555, 10.404, 15.134, 24.664, 44.205, 84.017, 164.41", \
            "9.7617, 12.139, 16.748, 25.93, 44.997, 84.376, 164.54", \
            "12.739, 15.108, 19.541, 28.363, 46.941, 85.568, 165.1", \
            "17.231, 19.737, 24.114, 32.527, 50.048, 87.879, 166.22" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53145;
      rise_capacitance : 0.53141;
      fall_capacitance : 0.53145;
    }
  }
}
