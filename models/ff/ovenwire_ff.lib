/* Ovenwire library at ff, the committed output of make models (commit 83a6ba5, 2026-12-20 04:24 UTC, on 6 cores): bin/ovenwire liberty from the project's own ngspice runs of every cell. CI characterises a sample of its cells again and signoff's rebuilt check holds this file to them. */
library (ovenwire_ff) {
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
            "9.6504, 11.785, 15.762, 23.509, 38.889, 69.58, 130.97", \
            "10.87, 13.01, 17.002, 24.768, 40.166, 70.868, 132.23", \
            "12.641, 14.88, 18.911, 26.687, 42.106, 72.829, 134.22", \
            "14.781, 17.007, 21.15, 29.119, 44.555, 75.294, 136.67", \
            "17.628, 19.861, 23.963, 31.866, 47.528, 78.339, 139.75", \
            "21.044, 23.399, 27.533, 35.438, 50.981, 81.937, 143.47", \
            "24.403, 27.103, 31.464, 39.452, 55.179, 86.05, 147.68" \
          );
        }
        rise_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.9164, 11.084, 19.524, 36.568, 70.813, 139.44, 276.76", \
            "6.964, 11.119, 19.547, 36.579, 70.822, 139.43, 276.69", \
            "7.391, 11.468, 19.795, 36.694, 70.84, 139.47, 276.77", \
            "7.6165, 11.761, 20.153, 37.032, 71.136, 139.54, 276.7", \
            "8.2336, 12.147, 20.324, 37.319, 71.36, 139.85, 276.99", \
            "9.5292, 13.186, 21.03, 37.649, 71.598, 140.08, 277.17", \
            "11.752, 15.275, 22.738, 38.731, 72.31, 140.53, 277.58" \
          );
        }
        cell_fall (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.2519, 11.143, 14.69, 21.607, 35.363, 62.837, 117.79", \
            "10.598, 12.498, 16.059, 22.989, 36.76, 64.237, 119.18", \
            "12.907, 14.86, 18.435, 25.376, 39.158, 66.653, 121.6", \
            "16.109, 18.137, 21.814, 28.848, 42.633, 70.126, 125.07", \
            "20.748, 22.874, 26.617, 33.651, 47.551, 75.08, 130.03", \
            "27.574, 29.903, 33.794, 40.88, 54.746, 82.343, 137.36", \
            "37.773, 40.468, 44.727, 52.061, 66.025, 93.644, 148.67" \
          );
        }
        fall_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.7156, 9.2021, 16.264, 30.54, 59.211, 116.74, 231.66", \
            "5.7511, 9.2189, 16.277, 30.535, 59.233, 116.74, 231.74", \
            "6.1284, 9.5013, 16.437, 30.591, 59.215, 116.72, 231.76", \
            "6.6119, 9.9599, 16.86, 30.881, 59.405, 116.77, 231.77", \
            "7.4339, 10.635, 17.34, 31.283, 59.634, 116.97, 231.88", \
            "8.7518, 11.859, 18.271, 31.848, 60.034, 117.15, 232.05", \
            "10.879, 14, 20.154, 33.281, 60.925, 117.78, 232.28" \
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
      capacitance : 2.309;
      rise_capacitance : 2.3021;
      fall_capacitance : 2.309;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.46363;
      rise_capacitance : 0.46362;
      fall_capacitance : 0.46363;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.45596;
      rise_capacitance : 0.45501;
      fall_capacitance : 0.45596;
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
            "12.611, 14.133, 16.669, 21.058, 29.109, 44.754, 75.813", \
            "13.937, 15.455, 17.988, 22.372, 30.435, 46.078, 77.15", \
            "16.585, 18.093, 20.616, 24.997, 33.07, 48.731, 79.791", \
            "20.613, 22.173, 24.778, 29.235, 37.324, 52.992, 84.065", \
            "25.928, 27.56, 30.2, 34.688, 42.876, 58.665, 89.754", \
            "32.516, 34.359, 37.191, 41.773, 49.942, 65.669, 96.895", \
            "40.129, 42.269, 45.541, 50.502, 58.801, 74.479, 105.53" \
          );
        }
        rise_transition (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.1747, 8.3758, 12.637, 21.119, 38.274, 73.02, 143.06", \
            "6.1864, 8.3963, 12.661, 21.14, 38.286, 73.029, 143.04", \
            "6.2912, 8.4925, 12.733, 21.185, 38.308, 73.043, 143.09", \
            "6.9999, 9.2024, 13.326, 21.616, 38.582, 73.133, 143.11", \
            "8.1911, 10.248, 14.196, 22.325, 39.138, 73.557, 143.34", \
            "10.262, 12.26, 16.009, 23.6, 39.988, 74.122, 143.68", \
            "13.372, 15.543, 19.278, 26.307, 41.879, 75.147, 144.2" \
          );
        }
        cell_fall (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.285, 13.682, 15.976, 19.905, 27.122, 41.093, 68.872", \
            "13.654, 15.045, 17.335, 21.26, 28.482, 42.456, 70.215", \
            "16.518, 17.898, 20.182, 24.11, 31.325, 45.317, 73.102", \
            "21.439, 22.897, 25.275, 29.257, 36.477, 50.455, 78.224", \
            "28.501, 30.098, 32.645, 36.838, 44.203, 58.221, 85.983", \
            "38.486, 40.293, 43.125, 47.615, 55.181, 69.235, 97.014", \
            "52.951, 55.014, 58.254, 63.23, 71.206, 85.418, 113.08" \
          );
        }
        fall_transition (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.3145, 7.1493, 10.728, 17.879, 32.389, 61.803, 121.18", \
            "5.3205, 7.1579, 10.739, 17.896, 32.388, 61.813, 121.23", \
            "5.4005, 7.2369, 10.798, 17.917, 32.397, 61.814, 121.15", \
            "6.2411, 8.0178, 11.456, 18.388, 32.645, 61.897, 121.25", \
            "7.6795, 9.4168, 12.777, 19.52, 33.508, 62.389, 121.41", \
            "9.8282, 11.639, 14.891, 21.359, 34.905, 63.35, 121.88", \
            "13.039, 14.915, 18.275, 24.454, 37.376, 64.973, 122.88" \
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
      capacitance : 2.3108;
      rise_capacitance : 2.3039;
      fall_capacitance : 2.3108;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.46362;
      rise_capacitance : 0.46352;
      fall_capacitance : 0.46362;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.45591;
      rise_capacitance : 0.45496;
      fall_capacitance : 0.45591;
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
            "34.699, 38.133, 43.726, 53.011, 69.24, 100.2, 161.58", \
            "36.026, 39.46, 45.05, 54.333, 70.56, 101.52, 162.93", \
            "38.656, 42.088, 47.676, 56.945, 73.153, 104.13, 165.53", \
            "42.934, 46.365, 51.945, 61.216, 77.38, 108.35, 169.77", \
            "48.767, 52.19, 57.773, 67.057, 83.257, 114.18, 175.58", \
            "56.534, 59.967, 65.547, 74.848, 91.095, 122.01, 183.41", \
            "66.501, 69.936, 75.51, 84.805, 101.06, 132.02, 193.41" \
          );
        }
        rise_transition (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.825, 17.685, 26.302, 42.574, 75.3, 142.04, 277.83", \
            "12.825, 17.684, 26.301, 42.575, 75.3, 142.08, 277.87", \
            "12.846, 17.696, 26.301, 42.575, 75.3, 142.08, 277.86", \
            "12.914, 17.743, 26.334, 42.578, 75.301, 142.08, 277.86", \
            "12.885, 17.768, 26.391, 42.59, 75.311, 142.09, 277.82", \
            "12.905, 17.767, 26.398, 42.703, 75.341, 142.09, 277.86", \
            "12.898, 17.726, 26.407, 42.705, 75.358, 142.28, 277.88" \
          );
        }
        cell_fall (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.633, 37.356, 43.333, 52.451, 67.665, 95.806, 150.97", \
            "34.975, 38.697, 44.668, 53.778, 68.992, 97.136, 152.3", \
            "37.636, 41.357, 47.331, 56.429, 71.634, 99.78, 154.95", \
            "42.062, 45.779, 51.749, 60.864, 76.036, 104.19, 159.35", \
            "48.207, 51.919, 57.902, 67.041, 82.235, 110.36, 165.51", \
            "56.449, 60.148, 66.112, 75.258, 90.517, 118.59, 173.78", \
            "67.276, 70.963, 76.92, 86.06, 101.36, 129.5, 184.62" \
          );
        }
        fall_transition (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.309, 17.837, 25.364, 39.12, 66.183, 121.57, 235.21", \
            "13.31, 17.839, 25.365, 39.121, 66.19, 121.57, 235.21", \
            "13.348, 17.864, 25.377, 39.128, 66.195, 121.59, 235.17", \
            "13.398, 17.939, 25.425, 39.13, 66.189, 121.55, 235.26", \
            "13.516, 18.029, 25.541, 39.225, 66.212, 121.57, 235.27", \
            "13.527, 18.015, 25.539, 39.262, 66.31, 121.61, 235.25", \
            "13.623, 18.161, 25.628, 39.289, 66.397, 121.69, 235.16" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.51169;
      rise_capacitance : 0.51164;
      rise_capacitance_range (0.51163, 0.51164);
      fall_capacitance : 0.51169;
      fall_capacitance_range (0.51169, 0.51169);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.62135;
      rise_capacitance : 0.62135;
      fall_capacitance : 0.60878;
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
            "35.763, 39.222, 44.845, 54.153, 70.433, 101.42, 162.83", \
            "37.092, 40.552, 46.17, 55.473, 71.745, 102.73, 164.15", \
            "39.739, 43.196, 48.811, 58.105, 74.373, 105.35, 166.76", \
            "44.106, 47.561, 53.169, 62.461, 78.682, 109.67, 171.09", \
            "50.089, 53.541, 59.147, 68.463, 84.702, 115.64, 177.06", \
            "58.05, 61.507, 67.114, 76.433, 92.722, 123.66, 185.05", \
            "68.277, 71.712, 77.332, 86.659, 102.97, 133.98, 195.34" \
          );
        }
        rise_transition (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.998, 17.85, 26.443, 42.711, 75.439, 142.18, 277.95", \
            "13, 17.848, 26.44, 42.704, 75.433, 142.19, 277.96", \
            "13.017, 17.863, 26.439, 42.701, 75.435, 142.17, 277.95", \
            "13.085, 17.9, 26.461, 42.704, 75.427, 142.17, 277.96", \
            "13.066, 17.902, 26.521, 42.716, 75.442, 142.16, 277.95", \
            "13.073, 17.95, 26.537, 42.808, 75.498, 142.19, 277.88", \
            "13.06, 17.935, 26.523, 42.967, 75.475, 142.4, 277.93" \
          );
        }
        cell_fall (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.873, 38.618, 44.595, 53.736, 69.008, 97.201, 152.37", \
            "36.205, 39.947, 45.921, 55.059, 70.337, 98.531, 153.7", \
            "38.853, 42.595, 48.576, 57.704, 72.974, 101.18, 156.37", \
            "43.322, 47.064, 53.046, 62.191, 77.438, 105.65, 160.83", \
            "49.592, 53.328, 59.319, 68.493, 83.764, 111.94, 167.13", \
            "58.006, 61.732, 67.704, 76.887, 92.216, 120.36, 175.57", \
            "69.081, 72.775, 78.748, 87.945, 103.3, 131.53, 186.66" \
          );
        }
        fall_transition (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.505, 17.994, 25.503, 39.27, 66.337, 121.78, 235.36", \
            "13.499, 17.99, 25.502, 39.27, 66.34, 121.78, 235.36", \
            "13.527, 18.006, 25.503, 39.278, 66.366, 121.78, 235.36", \
            "13.59, 18.08, 25.567, 39.274, 66.351, 121.75, 235.41", \
            "13.668, 18.216, 25.653, 39.39, 66.375, 121.76, 235.38", \
            "13.73, 18.17, 25.688, 39.418, 66.499, 121.75, 235.36", \
            "13.843, 18.316, 25.805, 39.471, 66.604, 121.89, 235.31" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.51104;
      rise_capacitance : 0.51099;
      rise_capacitance_range (0.51098, 0.51099);
      fall_capacitance : 0.51104;
      fall_capacitance_range (0.51104, 0.51104);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.59477;
      rise_capacitance : 0.59477;
      fall_capacitance : 0.59171;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.1351;
      rise_capacitance : 1.1351;
      fall_capacitance : 1.1312;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.62994;
      rise_capacitance : 0.62994;
      fall_capacitance : 0.62676;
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
            "20.921, 23.509, 28.018, 36.13, 51.634, 82.429, 143.91", \
            "22.335, 24.925, 29.439, 37.544, 53.053, 83.851, 145.33", \
            "25.167, 27.755, 32.264, 40.356, 55.865, 86.644, 148.14", \
            "29.887, 32.478, 36.995, 45.108, 60.597, 91.396, 152.88", \
            "36.614, 39.225, 43.772, 51.917, 67.444, 98.216, 159.72", \
            "46.082, 48.727, 53.322, 61.524, 77.096, 107.87, 169.39", \
            "59.459, 62.171, 66.821, 75.1, 90.715, 121.55, 183.05" \
          );
        }
        rise_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.7654, 13.085, 21.416, 38.148, 72.07, 140.58, 278.38", \
            "8.7665, 13.084, 21.417, 38.15, 72.07, 140.58, 278.4", \
            "8.7922, 13.102, 21.419, 38.152, 72.064, 140.58, 278.39", \
            "8.8947, 13.194, 21.48, 38.176, 72.061, 140.57, 278.4", \
            "9.0779, 13.339, 21.642, 38.292, 72.126, 140.61, 278.39", \
            "9.4445, 13.709, 21.963, 38.534, 72.293, 140.63, 278.41", \
            "10.097, 14.253, 22.413, 38.933, 72.549, 140.89, 278.38" \
          );
        }
        cell_fall (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.37, 32.927, 37.194, 44.678, 58.648, 86.189, 141.13", \
            "31.772, 34.329, 38.6, 46.077, 60.048, 87.587, 142.51", \
            "34.58, 37.136, 41.397, 48.862, 62.835, 90.368, 145.31", \
            "39.099, 41.655, 45.909, 53.376, 67.314, 94.855, 149.78", \
            "45.472, 48.03, 52.279, 59.756, 73.707, 101.23, 156.19", \
            "54.325, 56.888, 61.144, 68.633, 82.623, 110.11, 165.09", \
            "66.811, 69.372, 73.632, 81.11, 95.113, 122.65, 177.57" \
          );
        }
        fall_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.3873, 11.972, 18.873, 32.555, 60.392, 116.95, 231.13", \
            "8.388, 11.973, 18.874, 32.557, 60.401, 116.95, 231.15", \
            "8.4275, 11.998, 18.88, 32.558, 60.401, 116.96, 231.16", \
            "8.4413, 12.018, 18.914, 32.554, 60.401, 116.97, 231.16", \
            "8.448, 12.018, 18.898, 32.612, 60.392, 116.98, 231.08", \
            "8.4456, 12.001, 18.925, 32.596, 60.472, 116.94, 231.11", \
            "8.386, 11.987, 18.906, 32.616, 60.518, 117.02, 231.13" \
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
            "16.264, 18.833, 23.326, 31.425, 46.942, 77.745, 139.28", \
            "17.226, 19.795, 24.283, 32.38, 47.908, 78.714, 140.24", \
            "18.958, 21.52, 26.011, 34.104, 49.633, 80.45, 141.97", \
            "21.927, 24.545, 29.091, 37.212, 52.749, 83.566, 145.11", \
            "26.34, 29.045, 33.684, 41.906, 57.517, 88.347, 149.88", \
            "32.209, 35.117, 39.945, 48.278, 63.911, 94.83, 156.4", \
            "39.423, 42.796, 48.07, 56.684, 72.445, 103.41, 165.03" \
          );
        }
        rise_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.8248, 13.084, 21.377, 38.092, 72.015, 140.56, 278.35", \
            "8.8238, 13.086, 21.377, 38.094, 72.002, 140.57, 278.43", \
            "8.8686, 13.115, 21.391, 38.098, 72.015, 140.57, 278.41", \
            "9.2699, 13.48, 21.65, 38.261, 72.091, 140.57, 278.4", \
            "9.9518, 14.145, 22.269, 38.7, 72.363, 140.75, 278.44", \
            "11.457, 15.537, 23.437, 39.436, 72.856, 140.98, 278.63", \
            "14.08, 18.194, 25.797, 41.206, 73.841, 141.6, 278.83" \
          );
        }
        cell_fall (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.115, 20.694, 25.018, 32.478, 46.444, 73.995, 128.95", \
            "19.099, 21.679, 26.001, 33.46, 47.437, 74.981, 129.94", \
            "21.057, 23.63, 27.953, 35.436, 49.42, 76.967, 131.94", \
            "24.715, 27.33, 31.687, 39.17, 53.158, 80.706, 135.68", \
            "30.378, 33.132, 37.655, 45.287, 59.349, 86.919, 141.9", \
            "38.903, 41.905, 46.684, 54.507, 68.686, 96.316, 151.33", \
            "51.631, 55.058, 60.329, 68.521, 82.876, 110.56, 165.56" \
          );
        }
        fall_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.4079, 12.03, 18.898, 32.583, 60.379, 116.92, 231.15", \
            "8.4104, 12.033, 18.907, 32.58, 60.36, 116.94, 231.13", \
            "8.4605, 12.071, 18.916, 32.574, 60.352, 116.95, 231.11", \
            "8.86, 12.433, 19.204, 32.712, 60.45, 116.98, 231.05", \
            "9.6961, 13.285, 19.983, 33.385, 60.839, 117.17, 231.21", \
            "11.157, 14.754, 21.318, 34.408, 61.622, 117.55, 231.34", \
            "13.456, 17.177, 23.649, 36.239, 62.792, 118.38, 231.71" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.5124;
      rise_capacitance : 0.51234;
      rise_capacitance_range (0.51234, 0.51234);
      fall_capacitance : 0.5124;
      fall_capacitance_range (0.51239, 0.5124);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61892;
      rise_capacitance : 0.61892;
      fall_capacitance : 0.60586;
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
            "26.271, 28.821, 33.301, 41.402, 56.926, 87.74, 149.26", \
            "27.605, 30.156, 34.637, 42.724, 58.251, 89.07, 150.59", \
            "30.254, 32.802, 37.273, 45.352, 60.866, 91.683, 153.2", \
            "34.334, 36.887, 41.352, 49.433, 64.911, 95.745, 157.29", \
            "39.862, 42.413, 46.885, 54.976, 70.481, 101.24, 162.81", \
            "46.999, 49.557, 54.038, 62.146, 77.676, 108.44, 169.98", \
            "55.77, 58.319, 62.784, 70.906, 86.454, 117.26, 178.78" \
          );
        }
        rise_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.7803, 13.068, 21.373, 38.084, 71.999, 140.55, 278.4", \
            "8.7831, 13.068, 21.374, 38.087, 71.998, 140.55, 278.4", \
            "8.8066, 13.083, 21.374, 38.087, 72.011, 140.53, 278.39", \
            "8.8391, 13.086, 21.386, 38.09, 71.993, 140.54, 278.39", \
            "8.8312, 13.078, 21.363, 38.109, 71.996, 140.55, 278.35", \
            "8.7849, 13.108, 21.476, 38.121, 72.033, 140.52, 278.3", \
            "8.7451, 13.075, 21.458, 38.211, 72.272, 140.59, 278.4" \
          );
        }
        cell_fall (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.513, 27.095, 31.387, 38.879, 52.85, 80.376, 135.3", \
            "25.847, 28.428, 32.718, 40.201, 54.167, 81.696, 136.61", \
            "28.451, 31.03, 35.317, 42.785, 56.749, 84.276, 139.22", \
            "32.696, 35.274, 39.558, 47.041, 60.966, 88.501, 143.43", \
            "38.619, 41.211, 45.51, 53.014, 66.989, 94.475, 149.42", \
            "46.699, 49.324, 53.653, 61.206, 75.219, 102.7, 157.66", \
            "57.099, 59.81, 64.221, 71.834, 85.901, 113.47, 168.39" \
          );
        }
        fall_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.4149, 11.994, 18.89, 32.561, 60.381, 116.99, 231.19", \
            "8.4152, 11.995, 18.886, 32.56, 60.384, 116.99, 231.19", \
            "8.4527, 12.015, 18.892, 32.563, 60.4, 116.99, 231.14", \
            "8.518, 12.089, 18.95, 32.571, 60.403, 116.99, 231.19", \
            "8.6779, 12.213, 19.044, 32.697, 60.451, 117.02, 231.19", \
            "8.982, 12.497, 19.279, 32.842, 60.652, 117.02, 231.1", \
            "9.7316, 13.139, 19.788, 33.19, 60.797, 117.31, 231.14" \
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
            "16.212, 18.781, 23.273, 31.368, 46.885, 77.693, 139.23", \
            "17.157, 19.727, 24.212, 32.306, 47.827, 78.64, 140.15", \
            "18.886, 21.45, 25.939, 34.031, 49.556, 80.374, 141.9", \
            "21.866, 24.486, 29.029, 37.148, 52.683, 83.503, 145.05", \
            "26.279, 28.987, 33.628, 41.845, 57.452, 88.276, 149.84", \
            "32.138, 35.049, 39.88, 48.208, 63.833, 94.755, 156.33", \
            "39.335, 42.712, 47.99, 56.607, 72.362, 103.32, 164.94" \
          );
        }
        rise_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.7952, 13.062, 21.36, 38.077, 71.991, 140.55, 278.39", \
            "8.7989, 13.066, 21.362, 38.077, 71.991, 140.5, 278.35", \
            "8.8475, 13.102, 21.375, 38.077, 71.992, 140.51, 278.41", \
            "9.2377, 13.461, 21.648, 38.245, 72.067, 140.54, 278.41", \
            "9.9344, 14.116, 22.257, 38.687, 72.342, 140.73, 278.43", \
            "11.437, 15.515, 23.426, 39.423, 72.849, 140.96, 278.53", \
            "14.05, 18.18, 25.768, 41.233, 73.825, 141.57, 278.81" \
          );
        }
        cell_fall (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.055, 20.634, 24.959, 32.421, 46.394, 73.942, 128.9", \
            "19.054, 21.632, 25.956, 33.42, 47.394, 74.943, 129.91", \
            "21.013, 23.585, 27.91, 35.395, 49.381, 76.934, 131.9", \
            "24.666, 27.278, 31.638, 39.122, 53.113, 80.668, 135.65", \
            "30.326, 33.077, 37.602, 45.233, 59.3, 86.874, 141.85", \
            "38.841, 41.843, 46.623, 54.447, 68.627, 96.257, 151.27", \
            "51.555, 54.983, 60.256, 68.457, 82.82, 110.49, 165.47" \
          );
        }
        fall_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.3846, 12.01, 18.885, 32.564, 60.381, 116.95, 231.18", \
            "8.3882, 12.011, 18.883, 32.561, 60.379, 116.95, 231.14", \
            "8.4428, 12.052, 18.898, 32.556, 60.377, 116.95, 231.14", \
            "8.8415, 12.412, 19.182, 32.707, 60.444, 116.98, 231.08", \
            "9.6648, 13.258, 19.954, 33.35, 60.828, 117.16, 231.26", \
            "11.117, 14.714, 21.289, 34.393, 61.611, 117.55, 231.46", \
            "13.448, 17.141, 23.616, 36.212, 62.751, 118.36, 231.73" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.51053;
      rise_capacitance : 0.51046;
      rise_capacitance_range (0.51046, 0.51046);
      fall_capacitance : 0.51053;
      fall_capacitance_range (0.51052, 0.51053);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61306;
      rise_capacitance : 0.61306;
      fall_capacitance : 0.59949;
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
            "4.9314, 6.9337, 10.849, 18.579, 33.971, 64.711, 126.16", \
            "6.3812, 8.371, 12.297, 20.053, 35.467, 66.218, 127.66", \
            "8.6083, 11.202, 15.249, 23.023, 38.452, 69.229, 130.7", \
            "11.733, 15.376, 20.803, 29.005, 44.466, 75.273, 136.75", \
            "16.044, 21.191, 28.863, 39.996, 56.517, 87.364, 148.89", \
            "22.078, 29.209, 39.999, 55.793, 78.371, 111.54, 173.16", \
            "30.677, 40.426, 55.326, 77.574, 109.64, 155.12, 221.56" \
          );
        }
        rise_transition (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.1484, 10.328, 18.935, 36.143, 70.591, 139.46, 277.2", \
            "6.995, 10.87, 19.097, 36.153, 70.575, 139.44, 277.14", \
            "9.374, 12.785, 20.384, 36.681, 70.594, 139.42, 277.2", \
            "13.353, 17.506, 24.39, 39.461, 71.856, 139.5, 277.17", \
            "19.188, 24.869, 33.498, 47.598, 77.63, 142.22, 277.31", \
            "27.966, 35.837, 47.831, 65.55, 94.028, 153.96, 282.94", \
            "41.694, 52.41, 69.062, 93.653, 129.62, 186.95, 306.55" \
          );
        }
        cell_fall (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.596, 6.3794, 9.8643, 16.769, 30.516, 57.98, 112.89", \
            "5.9083, 7.74, 11.239, 18.151, 31.923, 59.4, 114.32", \
            "7.7373, 10.238, 14.033, 20.957, 34.733, 62.217, 117.15", \
            "10.145, 13.654, 18.881, 26.619, 40.396, 67.877, 122.84", \
            "13.143, 18.059, 25.432, 36.151, 51.786, 79.274, 134.17", \
            "16.698, 23.508, 33.84, 48.944, 70.68, 102.12, 157", \
            "20.355, 29.677, 44.033, 65.283, 96.005, 139.76, 202.79" \
          );
        }
        fall_transition (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.1589, 8.5948, 15.748, 30.085, 58.758, 116.12, 230.81", \
            "6.0529, 9.2212, 15.995, 30.074, 58.748, 116.1, 230.72", \
            "8.3268, 11.196, 17.413, 30.802, 58.816, 116.12, 230.76", \
            "11.745, 15.468, 21.528, 33.823, 60.424, 116.28, 230.81", \
            "17.218, 22.053, 29.768, 42.222, 66.699, 119.67, 231.16", \
            "25.927, 32.459, 42.732, 58.504, 83.582, 132.47, 238.32", \
            "40, 49.293, 63.204, 84.008, 115.67, 166.17, 263.95" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.67799;
      rise_capacitance : 0.67761;
      fall_capacitance : 0.67799;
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
            "7.3063, 10.247, 16.055, 27.598, 50.606, 96.495, 188.15", \
            "8.7483, 11.703, 17.522, 29.086, 52.118, 98.046, 189.74", \
            "11.64, 14.668, 20.502, 32.08, 55.152, 101.14, 192.9", \
            "16.049, 20.119, 26.513, 38.103, 61.196, 107.26, 199.14", \
            "22.338, 28.027, 36.851, 50.184, 73.303, 119.42, 211.46", \
            "31.379, 39.261, 51.636, 70.174, 97.48, 143.71, 235.84", \
            "44.915, 55.569, 72.624, 98.596, 136.71, 192.04, 284.5" \
          );
        }
        rise_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.183, 16.615, 29.512, 55.311, 106.92, 210.1, 416.47", \
            "10.667, 16.82, 29.517, 55.314, 106.91, 210.08, 416.43", \
            "12.479, 18.181, 30.243, 55.409, 106.92, 210.11, 416.44", \
            "17.002, 22.249, 33.356, 57.191, 107.23, 210.11, 416.48", \
            "24.059, 30.879, 41.831, 63.803, 111.13, 210.9, 416.46", \
            "34.485, 43.86, 58.43, 81.074, 124.74, 218.96, 418.23", \
            "50.229, 63.137, 83.277, 113.41, 159.51, 246.65, 434.69" \
          );
        }
        cell_fall (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.9009, 9.9192, 15.897, 27.808, 51.596, 99.156, 194.27", \
            "7.8403, 10.879, 16.877, 28.807, 52.61, 100.18, 195.29", \
            "9.4181, 12.74, 18.77, 30.738, 54.576, 102.15, 197.28", \
            "11.71, 15.696, 22.444, 34.533, 58.432, 106.07, 201.2", \
            "14.561, 19.89, 28.231, 41.876, 66.069, 113.8, 209.02", \
            "17.478, 24.886, 36.173, 53.308, 80.778, 129.15, 224.51", \
            "19.657, 29.902, 45.524, 68.783, 103.48, 158.61, 255.31" \
          );
        }
        fall_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.4321, 15.806, 28.58, 54.135, 105.24, 207.46, 411.88", \
            "9.8078, 16.008, 28.6, 54.135, 105.24, 207.47, 411.89", \
            "11.037, 16.924, 29.19, 54.3, 105.24, 207.44, 411.9", \
            "13.983, 19.813, 31.291, 55.575, 105.67, 207.43, 411.86", \
            "19.246, 25.62, 37.372, 60.128, 108.39, 208.36, 411.84", \
            "28.742, 36.031, 48.983, 72.477, 117.86, 214.01, 413.8", \
            "44.462, 53.695, 69.415, 95.48, 142.69, 233.35, 425.31" \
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
            "6.6951, 9.7121, 15.579, 27.159, 50.185, 96.091, 187.73", \
            "8.0715, 11.098, 16.997, 28.619, 51.689, 97.636, 189.33", \
            "10.767, 13.986, 19.898, 31.558, 54.684, 100.71, 192.47", \
            "14.669, 19.112, 25.819, 37.498, 60.675, 106.79, 198.71", \
            "20.2, 26.43, 35.747, 49.472, 72.699, 118.9, 211.03", \
            "28.09, 36.746, 49.847, 68.986, 96.741, 143.1, 235.35", \
            "39.665, 51.493, 69.679, 96.624, 135.44, 191.27, 283.9" \
          );
        }
        rise_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.9977, 15.443, 28.339, 54.128, 105.71, 208.88, 415.22", \
            "9.4856, 15.605, 28.338, 54.129, 105.71, 208.86, 415.2", \
            "11.45, 17.019, 29.024, 54.202, 105.72, 208.89, 415.2", \
            "16.093, 21.266, 32.207, 55.951, 106.01, 208.86, 415.18", \
            "22.927, 29.974, 40.928, 62.624, 109.87, 209.62, 415.2", \
            "33.067, 42.728, 57.583, 80.141, 123.58, 217.69, 416.83", \
            "48.716, 62.054, 82.478, 112.93, 158.59, 245.47, 433.33" \
          );
        }
        cell_fall (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.7519, 9.811, 15.814, 27.744, 51.545, 99.106, 194.22", \
            "7.9949, 11.075, 17.104, 29.044, 52.864, 100.43, 195.56", \
            "10.286, 13.684, 19.737, 31.697, 55.505, 103.1, 198.23", \
            "13.259, 17.951, 25.071, 37.07, 60.887, 108.42, 203.57", \
            "16.917, 23.418, 33.228, 47.764, 71.739, 119.26, 214.27", \
            "21.078, 30.026, 43.612, 63.77, 93.153, 141.08, 236.03", \
            "25.393, 37.334, 56.008, 84.01, 124.81, 183.93, 279.76" \
          );
        }
        fall_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.4222, 15.804, 28.581, 54.134, 105.24, 207.47, 411.86", \
            "10.009, 16.03, 28.582, 54.131, 105.23, 207.45, 411.89", \
            "12.081, 17.591, 29.412, 54.237, 105.24, 207.44, 411.9", \
            "16.288, 21.922, 32.824, 56.22, 105.6, 207.45, 411.87", \
            "22.31, 29.493, 41.539, 63.323, 109.86, 208.32, 411.88", \
            "32.253, 41.368, 56.193, 80.596, 124.4, 217.19, 413.88", \
            "48.272, 60.62, 79.533, 109.67, 158.5, 246.46, 431.83" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5405;
      rise_capacitance : 0.5405;
      fall_capacitance : 0.53116;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.56808;
      rise_capacitance : 0.56788;
      fall_capacitance : 0.56808;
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
            "11.667, 13.05, 15.396, 19.565, 27.456, 42.978, 73.918", \
            "13.009, 14.385, 16.726, 20.894, 28.788, 44.319, 75.258", \
            "15.705, 17.073, 19.404, 23.568, 31.453, 47.001, 77.946", \
            "19.962, 21.397, 23.797, 28.008, 35.905, 51.434, 82.394", \
            "25.696, 27.259, 29.775, 34.048, 42.005, 57.576, 88.517", \
            "33.021, 34.818, 37.593, 42.045, 50.015, 65.577, 96.551", \
            "41.999, 44.112, 47.362, 52.27, 60.434, 75.956, 106.86" \
          );
        }
        rise_transition (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.6136, 7.6826, 11.808, 20.213, 37.321, 71.974, 141.66", \
            "5.6153, 7.6906, 11.818, 20.212, 37.327, 71.986, 141.66", \
            "5.7263, 7.7845, 11.885, 20.241, 37.346, 71.997, 141.7", \
            "6.5115, 8.5072, 12.449, 20.628, 37.548, 72.057, 141.68", \
            "7.8084, 9.7182, 13.532, 21.48, 38.091, 72.346, 141.85", \
            "9.8565, 11.896, 15.51, 22.979, 39.111, 72.939, 142.1", \
            "12.967, 15.151, 18.838, 25.885, 41.036, 74.163, 142.57" \
          );
        }
        cell_fall (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.203, 13.588, 15.864, 19.758, 26.93, 40.833, 68.469", \
            "13.618, 14.997, 17.27, 21.165, 28.337, 42.242, 69.882", \
            "16.526, 17.897, 20.167, 24.068, 31.238, 45.149, 72.796", \
            "21.497, 22.945, 25.307, 29.268, 36.446, 50.334, 77.985", \
            "28.522, 30.118, 32.65, 36.828, 44.16, 58.111, 85.71", \
            "38.203, 40.015, 42.848, 47.313, 54.865, 68.856, 96.493", \
            "51.715, 53.782, 57.049, 62.032, 69.999, 84.144, 111.71" \
          );
        }
        fall_transition (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.3269, 7.1261, 10.628, 17.636, 31.855, 60.711, 119.01", \
            "5.3338, 7.1359, 10.638, 17.641, 31.85, 60.686, 119.01", \
            "5.4039, 7.2262, 10.705, 17.667, 31.861, 60.691, 119", \
            "6.2603, 7.9916, 11.37, 18.14, 32.1, 60.809, 119.01", \
            "7.6653, 9.4227, 12.734, 19.338, 33.027, 61.322, 119.23", \
            "9.9085, 11.716, 14.947, 21.26, 34.508, 62.402, 119.69", \
            "13.148, 14.991, 18.371, 24.465, 37.114, 64.014, 120.76" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.57359;
      rise_capacitance : 0.5733;
      fall_capacitance : 0.57359;
    }
  }
}
