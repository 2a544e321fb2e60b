/* Ovenwire library at ss, the committed output of make models (commit 83a6ba5, 2026-12-20 04:24 UTC, on 6 cores): bin/ovenwire liberty from the project's own ngspice runs of every cell. CI characterises a sample of its cells again and signoff's rebuilt check holds this file to them. */
library (ovenwire_ss) {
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
            "19.6, 24.734, 34.507, 53.792, 92.219, 168.93, 322.44", \
            "20.973, 26.094, 35.899, 55.201, 93.645, 170.43, 323.89", \
            "23.867, 29.019, 38.836, 58.195, 96.661, 173.45, 326.87", \
            "28.878, 34.074, 43.923, 63.275, 101.81, 178.62, 332.11", \
            "35.437, 40.812, 51.003, 70.427, 108.97, 185.8, 339.25", \
            "44.771, 50.179, 60.276, 79.98, 118.79, 195.64, 349.22", \
            "57.637, 63.382, 73.588, 93.274, 132.1, 209.43, 362.95" \
          );
        }
        rise_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.137, 26.431, 47.225, 89.065, 173.03, 340.97, 676.78", \
            "16.166, 26.456, 47.245, 89.09, 173.02, 341.02, 676.85", \
            "16.246, 26.506, 47.262, 89.106, 173.06, 340.96, 676.98", \
            "16.894, 26.978, 47.507, 89.181, 173.06, 341.09, 677.05", \
            "17.925, 28.025, 48.345, 89.819, 173.4, 341.08, 677.1", \
            "19.59, 29.176, 49.283, 90.538, 173.92, 341.62, 677.23", \
            "22.958, 31.918, 51.14, 91.629, 174.78, 342.31, 677.92" \
          );
        }
        cell_fall (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.005, 23.104, 30.845, 46.022, 76.256, 136.62, 257.31", \
            "20.315, 24.407, 32.155, 47.335, 77.58, 137.92, 258.67", \
            "23.238, 27.377, 35.126, 50.343, 80.602, 140.97, 261.64", \
            "28.745, 32.913, 40.703, 55.917, 86.181, 146.57, 267.32", \
            "36.124, 40.595, 48.68, 63.986, 94.247, 154.62, 275.31", \
            "45.842, 50.552, 58.831, 74.412, 104.9, 165.31, 286", \
            "58.496, 63.709, 72.374, 88.152, 118.71, 179.47, 300.28" \
          );
        }
        fall_transition (delay_ICGx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.175, 19.581, 34.518, 64.664, 125.25, 246.62, 489.44", \
            "12.192, 19.592, 34.533, 64.663, 125.15, 246.52, 489.52", \
            "12.242, 19.621, 34.537, 64.669, 125.28, 246.66, 489.16", \
            "12.866, 20.009, 34.718, 64.717, 125.28, 246.68, 489.46", \
            "14.328, 21.532, 35.843, 65.363, 125.48, 246.56, 489.17", \
            "16.52, 23.263, 37.405, 66.743, 126.33, 247.26, 489.21", \
            "19.913, 26.381, 39.976, 68.541, 127.71, 248.04, 490.38" \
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
      capacitance : 1.9815;
      rise_capacitance : 1.9751;
      fall_capacitance : 1.9815;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.39438;
      rise_capacitance : 0.39438;
      fall_capacitance : 0.39417;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.38965;
      rise_capacitance : 0.38859;
      fall_capacitance : 0.38965;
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
            "24.513, 28.027, 33.954, 44.401, 64.091, 102.81, 179.99", \
            "26.044, 29.571, 35.476, 45.937, 65.639, 104.39, 181.54", \
            "29.137, 32.666, 38.579, 49.034, 68.755, 107.49, 184.66", \
            "35.297, 38.805, 44.704, 55.148, 74.896, 113.66, 190.85", \
            "45.674, 49.325, 55.351, 65.847, 85.557, 124.34, 201.52", \
            "60.221, 64.122, 70.371, 81.096, 101.03, 139.78, 216.98", \
            "79.955, 84.52, 91.356, 102.35, 122.29, 161.12, 238.44" \
          );
        }
        rise_transition (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.742, 18.943, 29.126, 49.664, 91.226, 175.45, 344.74", \
            "13.78, 18.98, 29.177, 49.667, 91.254, 175.43, 344.66", \
            "13.858, 19.063, 29.247, 49.756, 91.312, 175.5, 344.82", \
            "14.081, 19.252, 29.384, 49.838, 91.346, 175.56, 344.86", \
            "15.866, 20.687, 30.492, 50.484, 91.667, 175.63, 344.89", \
            "19.175, 23.818, 33.093, 52.427, 92.904, 176.33, 345.1", \
            "24.869, 29.404, 37.896, 56.08, 95.297, 177.46, 345.82" \
          );
        }
        cell_fall (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.85, 28.91, 33.903, 42.438, 58.131, 88.659, 149.32", \
            "27.23, 30.293, 35.247, 43.785, 59.48, 90.006, 150.67", \
            "30.151, 33.207, 38.172, 46.654, 62.37, 92.885, 153.6", \
            "36.276, 39.31, 44.278, 52.813, 68.471, 99.012, 159.77", \
            "47.571, 50.755, 55.812, 64.385, 80.044, 110.58, 171.26", \
            "63.249, 66.851, 72.44, 81.595, 97.617, 128.08, 188.74", \
            "83.894, 88.043, 94.376, 104.27, 120.86, 151.69, 212.23" \
          );
        }
        fall_transition (delay_ICGx4_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.849, 15.694, 23.163, 38.01, 68.02, 128.9, 251.98", \
            "11.854, 15.699, 23.164, 38.006, 68.019, 128.91, 251.99", \
            "11.886, 15.719, 23.173, 38.036, 68.007, 128.81, 251.92", \
            "12, 15.852, 23.235, 38.021, 68.024, 128.85, 251.89", \
            "13.78, 17.301, 24.406, 38.706, 68.346, 129.1, 251.88", \
            "17.64, 21.273, 28.067, 41.933, 70.451, 130.08, 252.31", \
            "23.486, 27.19, 33.67, 47.032, 74.677, 132.98, 253.59" \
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
      capacitance : 1.9838;
      rise_capacitance : 1.977;
      fall_capacitance : 1.9838;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.39427;
      rise_capacitance : 0.39427;
      fall_capacitance : 0.39417;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.3897;
      rise_capacitance : 0.38836;
      fall_capacitance : 0.3897;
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
            "73.323, 81.413, 94.653, 116.74, 156.38, 233.51, 387.19", \
            "74.888, 82.972, 96.151, 118.23, 157.88, 235.04, 388.65", \
            "78.065, 86.164, 99.332, 121.36, 161.02, 238.14, 391.8", \
            "84.471, 92.57, 105.78, 127.73, 167.39, 244.53, 398.2", \
            "96.01, 104.1, 117.27, 139.3, 178.79, 255.98, 409.68", \
            "113.46, 121.56, 134.74, 156.8, 196.23, 273.31, 426.93", \
            "138.63, 146.74, 159.91, 182.05, 221.61, 298.47, 452.27" \
          );
        }
        rise_transition (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.475, 40.945, 61.42, 101.05, 181.61, 346.2, 680.38", \
            "29.474, 40.943, 61.425, 101.04, 181.61, 346.3, 680.05", \
            "29.478, 40.933, 61.424, 101.05, 181.59, 346.19, 680.33", \
            "29.518, 40.929, 61.415, 101.04, 181.6, 346.16, 680.2", \
            "29.628, 41.017, 61.422, 101.04, 181.67, 346.24, 680.34", \
            "29.712, 41.156, 61.556, 101.06, 181.67, 346.33, 680.36", \
            "29.719, 41.233, 61.848, 101.28, 181.6, 346.32, 680.19" \
          );
        }
        cell_fall (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.801, 83.775, 97.796, 118.14, 151.64, 213.37, 334.42", \
            "76.404, 85.352, 99.315, 119.67, 153.17, 214.88, 335.92", \
            "79.591, 88.547, 102.5, 122.8, 156.32, 218.07, 339.12", \
            "85.989, 94.956, 108.94, 129.17, 162.7, 224.45, 345.52", \
            "97.482, 106.45, 120.47, 140.79, 174.19, 235.99, 357.06", \
            "114.99, 123.95, 137.96, 158.39, 191.73, 253.39, 374.59", \
            "140.48, 149.42, 163.41, 183.89, 217.42, 278.92, 400.17" \
          );
        }
        fall_transition (delay_DFFHQNx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.718, 42.789, 58.589, 87.041, 143.08, 258.96, 498.26", \
            "32.711, 42.785, 58.574, 87.03, 143.08, 258.99, 498.15", \
            "32.704, 42.78, 58.583, 87.04, 143.06, 258.76, 498.27", \
            "32.762, 42.801, 58.608, 87.065, 143.02, 258.99, 498.25", \
            "32.931, 42.965, 58.665, 87.117, 143.1, 258.95, 497.96", \
            "33.219, 43.125, 59.033, 87.125, 143.1, 259.05, 498.27", \
            "33.251, 43.255, 59.072, 87.288, 143.22, 258.91, 498.27" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.44221;
      rise_capacitance : 0.44217;
      rise_capacitance_range (0.44217, 0.44217);
      fall_capacitance : 0.44221;
      fall_capacitance_range (0.44221, 0.44221);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52418;
      rise_capacitance : 0.52418;
      fall_capacitance : 0.5121;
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
            "75.842, 83.972, 97.278, 119.42, 159.15, 236.32, 389.89", \
            "77.397, 85.538, 98.777, 120.92, 160.64, 237.8, 391.47", \
            "80.561, 88.729, 101.95, 124.05, 163.76, 240.95, 394.6", \
            "86.978, 95.151, 108.42, 130.44, 170.18, 247.34, 401.01", \
            "98.671, 106.84, 120.07, 142.17, 181.75, 258.95, 412.56", \
            "116.51, 124.69, 137.91, 160.03, 199.54, 276.64, 430.35", \
            "142.17, 150.36, 163.62, 185.76, 225.39, 302.29, 455.97" \
          );
        }
        rise_transition (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.956, 41.361, 61.762, 101.33, 181.89, 346.47, 680.49", \
            "29.952, 41.363, 61.761, 101.33, 181.91, 346.38, 680.27", \
            "29.952, 41.345, 61.761, 101.32, 181.86, 346.43, 680.31", \
            "29.98, 41.358, 61.759, 101.33, 181.84, 346.41, 680.2", \
            "30.125, 41.451, 61.78, 101.3, 181.91, 346.47, 680.24", \
            "30.159, 41.551, 61.926, 101.32, 181.93, 346.58, 680.6", \
            "30.236, 41.571, 61.993, 101.57, 181.93, 346.5, 680.29" \
          );
        }
        cell_fall (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "78.819, 87.511, 101.3, 121.6, 155.21, 217.07, 338.2", \
            "80.137, 88.994, 102.78, 123.11, 156.74, 218.57, 339.72", \
            "83.137, 92.075, 105.91, 126.23, 159.88, 221.7, 342.88", \
            "89.384, 98.379, 112.3, 132.59, 166.28, 228.18, 349.33", \
            "100.9, 109.92, 123.9, 144.31, 177.84, 239.85, 360.98", \
            "118.72, 127.72, 141.71, 162.22, 195.77, 257.61, 378.89", \
            "144.6, 153.6, 167.59, 188.18, 221.9, 283.5, 404.92" \
          );
        }
        fall_transition (delay_SDFHx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.425, 43.217, 58.924, 87.46, 143.52, 259.38, 498.51", \
            "33.341, 43.18, 58.916, 87.457, 143.51, 259.53, 498.4", \
            "33.277, 43.152, 58.905, 87.443, 143.51, 259.56, 498.4", \
            "33.29, 43.157, 58.906, 87.456, 143.54, 259.53, 498.25", \
            "33.396, 43.282, 58.932, 87.461, 143.57, 259.34, 498.26", \
            "33.593, 43.501, 59.19, 87.549, 143.55, 259.53, 498.48", \
            "33.766, 43.686, 59.329, 87.659, 143.58, 259.57, 498.54" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.44158;
      rise_capacitance : 0.44154;
      rise_capacitance_range (0.44145, 0.44154);
      fall_capacitance : 0.44158;
      fall_capacitance_range (0.44151, 0.44158);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49516;
      rise_capacitance : 0.49516;
      fall_capacitance : 0.49425;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0018;
      rise_capacitance : 1.0018;
      fall_capacitance : 1.0001;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53185;
      rise_capacitance : 0.53185;
      fall_capacitance : 0.53093;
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
            "45.161, 51.232, 62.05, 81.861, 120.42, 197.25, 350.96", \
            "46.561, 52.654, 63.431, 83.244, 121.81, 198.65, 352.33", \
            "49.521, 55.649, 66.444, 86.196, 124.77, 201.61, 355.34", \
            "55.616, 61.751, 72.586, 92.303, 130.85, 207.7, 361.39", \
            "66.437, 72.573, 83.411, 103.21, 141.65, 218.53, 372.15", \
            "81.581, 87.785, 98.697, 118.6, 157.1, 233.88, 387.63", \
            "101.05, 107.38, 118.43, 138.49, 177.1, 253.73, 407.48" \
          );
        }
        rise_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.297, 30.68, 50.957, 91.919, 175, 342.5, 679.18", \
            "20.293, 30.683, 50.944, 91.92, 175.04, 342.57, 679.29", \
            "20.292, 30.687, 50.967, 91.959, 175.04, 342.57, 679.19", \
            "20.328, 30.691, 50.967, 91.917, 175.03, 342.47, 679.29", \
            "20.485, 30.777, 51.004, 91.952, 174.99, 342.53, 679.11", \
            "21.05, 31.364, 51.372, 92.21, 175.14, 342.64, 679.3", \
            "22.235, 32.296, 52.367, 92.904, 175.38, 342.65, 679.26" \
          );
        }
        cell_fall (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "68.702, 74.508, 84.067, 100.52, 131.21, 191.76, 312.6", \
            "70.116, 75.912, 85.406, 101.89, 132.55, 193.11, 313.91", \
            "73.076, 78.885, 88.384, 104.84, 135.5, 196.04, 316.89", \
            "79.171, 84.981, 94.546, 110.93, 141.6, 202.16, 322.99", \
            "89.819, 95.631, 105.15, 121.55, 152.1, 212.72, 333.56", \
            "104.2, 110.01, 119.55, 136.01, 166.62, 227.15, 348.11", \
            "122.52, 128.34, 137.87, 154.38, 185.13, 245.46, 366.54" \
          );
        }
        fall_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.898, 26.684, 41.312, 70.131, 128.88, 248.66, 490.5", \
            "18.895, 26.688, 41.309, 70.131, 128.9, 248.65, 490.45", \
            "18.899, 26.68, 41.312, 70.126, 128.85, 248.65, 490.5", \
            "18.977, 26.699, 41.298, 70.128, 128.88, 248.66, 490.5", \
            "19.102, 26.823, 41.329, 70.11, 128.9, 248.66, 490.14", \
            "19.032, 26.848, 41.349, 70.144, 128.9, 248.66, 490.47", \
            "19.141, 26.889, 41.417, 70.22, 128.88, 248.57, 490.49" \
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
            "33.382, 39.483, 50.288, 70.1, 108.71, 185.62, 339.35", \
            "34.906, 40.978, 51.791, 71.602, 110.24, 187.18, 340.9", \
            "37.526, 43.617, 54.386, 74.215, 112.83, 189.74, 343.41", \
            "42.218, 48.299, 59.086, 78.876, 117.54, 194.45, 348.2", \
            "50.816, 56.969, 67.795, 87.59, 126.24, 203.2, 356.94", \
            "64.36, 70.835, 81.971, 101.98, 140.64, 217.62, 371.4", \
            "84.086, 91.203, 102.9, 123.22, 162.04, 239.1, 392.85" \
          );
        }
        rise_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.322, 30.597, 50.82, 91.809, 174.84, 342.52, 678.89", \
            "20.322, 30.597, 50.813, 91.81, 174.93, 342.63, 679.17", \
            "20.322, 30.598, 50.812, 91.795, 174.91, 342.47, 679.08", \
            "20.399, 30.625, 50.827, 91.817, 174.9, 342.54, 679.29", \
            "21.163, 31.205, 51.159, 91.977, 174.9, 342.45, 679.29", \
            "23.183, 33.1, 52.717, 92.934, 175.41, 342.8, 679.32", \
            "27.422, 37.086, 56.134, 95.139, 176.59, 343.38, 679.54" \
          );
        }
        cell_fall (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.995, 45.9, 55.615, 72.057, 102.81, 163.45, 284.45", \
            "41.222, 47.11, 56.826, 73.255, 104.04, 164.69, 285.67", \
            "43.358, 49.263, 58.947, 75.4, 106.18, 166.84, 287.81", \
            "47.495, 53.38, 63.097, 79.587, 110.39, 171.06, 292.04", \
            "55.465, 61.392, 71.124, 87.618, 118.41, 179.13, 300.01", \
            "67.545, 73.934, 84.128, 100.93, 131.79, 192.47, 313.42", \
            "83.875, 90.95, 101.91, 119.33, 150.57, 211.27, 332.2" \
          );
        }
        fall_transition (delay_DLLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.966, 26.808, 41.337, 70.188, 128.84, 248.46, 490.48", \
            "18.968, 26.81, 41.371, 70.178, 128.8, 248.31, 490.42", \
            "18.979, 26.83, 41.378, 70.186, 128.75, 248.61, 490.52", \
            "19.081, 26.852, 41.385, 70.119, 128.72, 248.31, 490.5", \
            "19.804, 27.461, 41.709, 70.384, 128.83, 248.53, 490.33", \
            "22.267, 30.095, 44.064, 71.946, 129.73, 248.78, 490.13", \
            "26.253, 34.135, 47.838, 75.073, 131.91, 249.99, 490.91" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.44292;
      rise_capacitance : 0.44288;
      rise_capacitance_range (0.44288, 0.44288);
      fall_capacitance : 0.44292;
      fall_capacitance_range (0.44291, 0.44292);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52177;
      rise_capacitance : 0.52177;
      fall_capacitance : 0.50908;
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
            "55.875, 61.902, 72.667, 92.446, 131.05, 207.98, 361.74", \
            "57.424, 63.448, 74.171, 93.953, 132.57, 209.51, 363.24", \
            "60.601, 66.642, 77.355, 97.093, 135.71, 212.66, 366.34", \
            "67.074, 73.107, 83.874, 103.56, 142.19, 219.14, 372.88", \
            "78.486, 84.526, 95.239, 114.98, 153.46, 230.47, 384.23", \
            "95.228, 101.27, 112.02, 131.8, 170.27, 247.2, 400.91", \
            "119.1, 125.18, 135.94, 155.79, 194.38, 271.04, 424.83" \
          );
        }
        rise_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.273, 30.584, 50.812, 91.784, 174.84, 342.4, 679.24", \
            "20.267, 30.583, 50.815, 91.787, 174.85, 342.54, 679.24", \
            "20.274, 30.577, 50.794, 91.785, 174.83, 342.4, 679.18", \
            "20.317, 30.585, 50.795, 91.791, 174.81, 342.41, 679.24", \
            "20.379, 30.62, 50.795, 91.783, 174.81, 342.56, 679.06", \
            "20.395, 30.756, 50.866, 91.77, 174.87, 342.56, 678.93", \
            "20.377, 30.791, 51.125, 91.897, 174.87, 342.47, 678.91" \
          );
        }
        cell_fall (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "52.776, 58.641, 68.25, 84.715, 115.36, 175.84, 296.67", \
            "54.356, 60.206, 69.755, 86.228, 116.87, 177.37, 298.18", \
            "57.538, 63.399, 72.943, 89.351, 120, 180.53, 301.22", \
            "63.86, 69.717, 79.272, 95.584, 126.28, 186.81, 307.6", \
            "75.046, 80.895, 90.448, 106.85, 137.36, 197.96, 318.76", \
            "92.229, 98.138, 107.73, 124.24, 154.74, 215.18, 336.03", \
            "117.53, 123.55, 133.24, 149.85, 180.61, 240.87, 361.7" \
          );
        }
        fall_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.985, 26.744, 41.3, 70.115, 128.88, 248.59, 490.14", \
            "18.982, 26.746, 41.317, 70.096, 128.88, 248.58, 490.15", \
            "18.99, 26.737, 41.305, 70.098, 128.87, 248.65, 490.26", \
            "19.043, 26.753, 41.33, 70.102, 128.82, 248.65, 490.52", \
            "19.253, 26.916, 41.381, 70.076, 128.88, 248.62, 490.51", \
            "19.683, 27.299, 41.671, 70.247, 128.98, 248.57, 490.44", \
            "20.607, 28.136, 42.308, 70.784, 129.2, 248.66, 490.39" \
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
            "33.243, 39.343, 50.138, 69.936, 108.56, 185.47, 339.21", \
            "34.75, 40.816, 51.624, 71.432, 110.03, 187, 340.7", \
            "37.344, 43.431, 54.194, 74.007, 112.64, 189.56, 343.22", \
            "42.042, 48.12, 58.897, 78.677, 117.32, 194.26, 348", \
            "50.674, 56.825, 67.647, 87.435, 126.07, 203.05, 356.76", \
            "64.225, 70.701, 81.833, 101.84, 140.51, 217.49, 371.2", \
            "83.924, 91.046, 102.75, 123.06, 161.87, 238.94, 392.68" \
          );
        }
        rise_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.232, 30.507, 50.738, 91.754, 174.87, 342.51, 679.24", \
            "20.234, 30.52, 50.736, 91.729, 174.81, 342.58, 678.91", \
            "20.237, 30.522, 50.744, 91.742, 174.87, 342.44, 679.17", \
            "20.323, 30.544, 50.751, 91.757, 174.79, 342.51, 679.23", \
            "21.081, 31.163, 51.103, 91.921, 174.87, 342.45, 679.24", \
            "23.125, 33.027, 52.671, 92.871, 175.42, 342.68, 678.94", \
            "27.36, 37.035, 56.008, 95.069, 176.61, 343.32, 679.48" \
          );
        }
        cell_fall (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.859, 45.763, 55.493, 71.923, 102.68, 163.36, 284.28", \
            "41.107, 46.996, 56.72, 73.162, 103.94, 164.61, 285.58", \
            "43.261, 49.168, 58.858, 75.309, 106.1, 166.77, 287.66", \
            "47.391, 53.279, 63.003, 79.497, 110.29, 170.94, 291.95", \
            "55.34, 61.273, 71.008, 87.504, 118.29, 178.98, 299.98", \
            "67.397, 73.785, 83.988, 100.79, 131.64, 192.34, 313.35", \
            "83.695, 90.773, 101.74, 119.16, 150.4, 211.09, 332.03" \
          );
        }
        fall_transition (delay_DHLx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.926, 26.777, 41.288, 70.109, 128.81, 248.34, 489.93", \
            "18.927, 26.777, 41.33, 70.115, 128.66, 248.4, 490.42", \
            "18.939, 26.794, 41.341, 70.141, 128.69, 248.3, 490.07", \
            "19.015, 26.818, 41.352, 70.072, 128.74, 248.44, 490.44", \
            "19.724, 27.433, 41.665, 70.335, 128.88, 248.6, 490.53", \
            "22.194, 30.037, 44.019, 71.917, 129.82, 248.77, 490.56", \
            "26.176, 34.069, 47.772, 75.052, 131.83, 249.98, 490.89" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.44106;
      rise_capacitance : 0.441;
      rise_capacitance_range (0.44099, 0.441);
      fall_capacitance : 0.44106;
      fall_capacitance_range (0.44105, 0.44106);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51566;
      rise_capacitance : 0.51566;
      fall_capacitance : 0.50294;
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
            "9.9635, 14.884, 24.564, 43.802, 82.232, 159.03, 312.6", \
            "11.421, 16.363, 26.084, 45.365, 83.786, 160.62, 314.12", \
            "14.479, 19.413, 29.165, 48.48, 86.945, 163.79, 317.38", \
            "19.924, 25.684, 35.416, 54.768, 93.278, 170.08, 323.7", \
            "27.1, 35.687, 47.978, 67.44, 105.97, 182.86, 336.45", \
            "36.077, 48.762, 67.016, 92.437, 131.47, 208.37, 361.94", \
            "46.868, 65.031, 91.899, 129.59, 181.32, 259.51, 413.17" \
          );
        }
        rise_transition (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.47, 24.983, 45.999, 88.073, 172.2, 340.46, 676.8", \
            "14.513, 24.979, 45.995, 88.039, 172.14, 340.46, 676.97", \
            "16.015, 25.682, 46.086, 88.058, 172.16, 340.4, 676.83", \
            "20.931, 29.398, 48.248, 88.558, 172.2, 340.36, 676.69", \
            "31.472, 39.833, 56.336, 93.445, 173.54, 340.48, 676.99", \
            "46.977, 59.526, 77.552, 110.36, 184.09, 343.41, 676.81", \
            "69.807, 88.428, 115.43, 152.68, 218.29, 365.29, 683.38" \
          );
        }
        cell_fall (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.4006, 12.238, 19.84, 34.954, 65.135, 125.47, 246.2", \
            "9.9733, 13.83, 21.432, 36.574, 66.762, 127.11, 247.77", \
            "13.21, 17.102, 24.704, 39.822, 70.058, 130.43, 251.1", \
            "18.631, 23.621, 31.384, 46.444, 76.599, 136.98, 257.75", \
            "26.323, 33.683, 44.268, 59.95, 89.923, 150.16, 270.9", \
            "37.098, 47.998, 63.625, 85.495, 117.09, 176.92, 297.25", \
            "52.213, 68.104, 91.126, 123.45, 167.91, 231.36, 350.91" \
          );
        }
        fall_transition (delay_INVx1_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.406, 17.971, 33.139, 63.47, 124.1, 245.31, 487.95", \
            "10.511, 17.978, 33.137, 63.457, 124.09, 245.26, 487.67", \
            "11.942, 18.78, 33.328, 63.444, 124.08, 245.2, 487.55", \
            "16.493, 22.298, 35.564, 64.231, 124.01, 245.34, 487.98", \
            "24.957, 31.77, 43.223, 69.228, 126.04, 245.11, 487.58", \
            "38.619, 47.938, 62.185, 85.316, 136.69, 249.85, 487.55", \
            "60.526, 74.055, 93.775, 122.92, 169.42, 271.85, 497.29" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.57401;
      rise_capacitance : 0.57401;
      fall_capacitance : 0.57379;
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
            "14.94, 22.221, 36.679, 65.499, 123.07, 238.18, 468.32", \
            "16.435, 23.73, 38.219, 67.05, 124.64, 239.73, 469.89", \
            "19.502, 26.831, 41.33, 70.2, 127.81, 242.9, 473.13", \
            "25.782, 33.123, 47.632, 76.52, 134.15, 249.31, 479.51", \
            "35.967, 45.469, 60.373, 89.242, 146.88, 262.04, 492.24", \
            "49.617, 63.588, 84.309, 114.86, 172.48, 287.63, 517.87", \
            "67.506, 87.695, 118.11, 161.64, 223.81, 338.92, 569.05" \
          );
        }
        rise_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.674, 39.467, 71.038, 134.16, 260.31, 512.52, 1016.6", \
            "23.675, 39.47, 71.032, 134.15, 260.26, 512.56, 1016.9", \
            "24.367, 39.627, 71.039, 134.14, 260.3, 512.52, 1016.8", \
            "28.019, 42.073, 71.924, 134.13, 260.31, 512.53, 1016.9", \
            "38.192, 50.602, 77.84, 136.68, 260.36, 512.55, 1016.8", \
            "56.873, 71.592, 95.935, 149.53, 266.27, 512.73, 1016.9", \
            "83.898, 105.58, 137.42, 186.82, 292.94, 525.25, 1017.5" \
          );
        }
        cell_fall (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.821, 20.703, 34.425, 61.809, 116.57, 226.06, 445.04", \
            "15.231, 22.124, 35.865, 63.274, 118.03, 227.52, 446.49", \
            "17.74, 24.688, 38.441, 65.877, 120.65, 230.15, 449.13", \
            "22.451, 29.614, 43.426, 70.955, 125.79, 235.3, 454.27", \
            "29.794, 38.593, 53.319, 80.858, 135.86, 245.46, 464.43", \
            "40.304, 52.273, 70.769, 100.74, 155.7, 265.61, 484.8", \
            "54.081, 71.434, 97.011, 135.1, 195.57, 305.33, 524.76" \
          );
        }
        fall_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.709, 33.649, 61.522, 117.28, 228.74, 451.82, 897.84", \
            "19.712, 33.649, 61.517, 117.25, 228.79, 451.75, 897.52", \
            "20.157, 33.789, 61.519, 117.28, 228.79, 451.77, 897.6", \
            "22.33, 35.325, 62.258, 117.28, 228.75, 451.8, 897.79", \
            "28.91, 40.854, 66.068, 119.33, 229.06, 451.81, 897.74", \
            "41.655, 54.703, 78.643, 127.89, 233.59, 452.52, 897.83", \
            "65.037, 80.437, 107.06, 154.47, 251.81, 462.06, 899.43" \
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
            "14.196, 21.559, 36.057, 64.898, 122.47, 237.55, 467.69", \
            "15.588, 23.002, 37.564, 66.449, 124.05, 239.15, 469.23", \
            "18.527, 25.985, 40.603, 69.553, 127.19, 242.3, 472.48", \
            "24.684, 32.133, 46.779, 75.794, 133.51, 248.67, 478.83", \
            "33.967, 44.132, 59.364, 88.39, 146.16, 261.4, 491.64", \
            "46.289, 61.242, 82.805, 113.82, 171.61, 286.87, 517.15", \
            "62.209, 83.823, 115.5, 160.04, 222.77, 338.03, 568.31" \
          );
        }
        rise_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.656, 37.414, 68.93, 131.97, 257.97, 510.04, 1014.4", \
            "21.655, 37.415, 68.919, 131.96, 257.98, 510.18, 1014.2", \
            "22.272, 37.481, 68.932, 131.97, 258.04, 510.11, 1014.4", \
            "26.147, 39.945, 69.71, 131.98, 258.02, 510.07, 1014.4", \
            "36.901, 48.729, 75.647, 134.39, 258, 510.16, 1014.4", \
            "55.111, 70.1, 94.126, 147.29, 263.73, 510.37, 1014.4", \
            "81.526, 103.67, 135.83, 185, 290.7, 522.77, 1015.3" \
          );
        }
        cell_fall (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.603, 20.516, 34.259, 61.673, 116.44, 225.93, 444.91", \
            "14.972, 21.939, 35.681, 63.12, 117.9, 227.41, 446.38", \
            "17.823, 24.853, 38.636, 66.015, 120.83, 230.33, 449.31", \
            "23.631, 30.797, 44.65, 72.055, 126.65, 236.24, 455.27", \
            "32.233, 42.036, 56.787, 84.265, 138.89, 247.98, 467.05", \
            "44.014, 58.052, 78.704, 108.8, 163.52, 272.55, 490.65", \
            "59.764, 79.728, 109.42, 151.92, 212.81, 321.99, 539.91" \
          );
        }
        fall_transition (delay_NAND2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.711, 33.649, 61.526, 117.28, 228.78, 451.81, 897.66", \
            "19.712, 33.65, 61.526, 117.28, 228.75, 451.79, 897.8", \
            "20.386, 33.782, 61.519, 117.28, 228.72, 451.7, 897.71", \
            "24.014, 36.183, 62.403, 117.26, 228.77, 451.81, 897.77", \
            "33.454, 44.344, 68.102, 119.83, 228.86, 451.76, 897.82", \
            "48.412, 62.414, 85.214, 132.1, 234.72, 452.24, 897.81", \
            "73.096, 91.55, 120.57, 167.01, 260.2, 464.57, 898.77" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45418;
      rise_capacitance : 0.45418;
      fall_capacitance : 0.44567;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48036;
      rise_capacitance : 0.48036;
      fall_capacitance : 0.48011;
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
            "22.605, 25.803, 31.317, 41.416, 60.881, 99.46, 176.47", \
            "24.166, 27.367, 32.868, 42.956, 62.437, 101.02, 177.99", \
            "27.36, 30.55, 36.058, 46.105, 65.61, 104.22, 181.16", \
            "33.841, 37.006, 42.495, 52.564, 72.03, 110.67, 187.67", \
            "45.16, 48.472, 54.057, 64.131, 83.57, 122.21, 199.22", \
            "61.538, 65.234, 71.149, 81.457, 101.01, 139.5, 216.5", \
            "84.563, 88.99, 95.65, 106.38, 126.02, 164.55, 241.47" \
          );
        }
        rise_transition (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.409, 17.385, 27.449, 47.992, 89.772, 174.01, 343.11", \
            "12.41, 17.391, 27.456, 47.994, 89.771, 174.02, 342.92", \
            "12.439, 17.413, 27.467, 48.011, 89.739, 174.04, 342.94", \
            "12.607, 17.549, 27.554, 48.042, 89.776, 173.99, 343.02", \
            "14.389, 18.959, 28.543, 48.577, 89.959, 174.06, 342.94", \
            "17.988, 22.297, 31.433, 50.645, 91.055, 174.57, 343.23", \
            "23.817, 28.174, 36.661, 54.724, 93.758, 175.68, 343.81" \
          );
        }
        cell_fall (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.213, 29.267, 34.223, 42.738, 58.41, 88.875, 149.43", \
            "27.648, 30.707, 35.663, 44.132, 59.795, 90.268, 150.82", \
            "30.638, 33.692, 38.66, 47.124, 62.757, 93.226, 153.77", \
            "36.819, 39.853, 44.824, 53.358, 68.974, 99.437, 160.01", \
            "48.214, 51.383, 56.444, 65.012, 80.67, 111.03, 171.65", \
            "63.855, 67.441, 73.069, 82.224, 98.245, 128.65, 189.04", \
            "83.707, 87.903, 94.304, 104.19, 120.8, 151.6, 211.93" \
          );
        }
        fall_transition (delay_BUFx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.974, 15.783, 23.174, 37.885, 67.568, 127.88, 249.85", \
            "11.976, 15.781, 23.176, 37.874, 67.623, 127.87, 249.86", \
            "11.996, 15.803, 23.186, 37.876, 67.558, 127.86, 249.59", \
            "12.115, 15.938, 23.252, 37.91, 67.61, 127.83, 249.85", \
            "13.806, 17.352, 24.342, 38.535, 67.925, 127.97, 249.89", \
            "17.771, 21.24, 28.173, 41.914, 70.049, 129.15, 250.23", \
            "23.74, 27.4, 34.116, 47.172, 74.561, 132.16, 251.69" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50414;
      rise_capacitance : 0.50409;
      fall_capacitance : 0.50414;
    }
  }
}
