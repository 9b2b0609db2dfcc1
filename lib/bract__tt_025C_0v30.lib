/* Bract standard cells, corner tt_025C_0v30: sky130 'tt' models, 25.0 C, VPWR = VPB = 0.3 V.
   Written by char/liberty.py from ngspice characterization (char/characterize.py)
   of the extracted cell netlists (R+C).  Do not edit: make liberty.
   Delay: input 50.0% to output 50.0% of VPWR.
   Transition: 20.0%-80.0% of VPWR, slew_derate 1.0; inputs are linear ramps.
   index_1 input transition (ns): 200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0
   index_2 output load (pF): 0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12
   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is
   within 0.1% of VPWR of its DC level or the input ramp has ended,
   whichever is later, less leakage; the rising edge also less C_load * VPWR * dV
   (switching energy, which STA adds as 1/2 C V^2 per edge).
   Pin capacitance: input charge over the same window / VPWR, mean over the table.
   Leakage: VPWR * I(VPWR) at DC per input state; cell_leakage_power is their mean. */
library ("bract__tt_025C_0v30") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 0.3;
  operating_conditions ("tt_025C_0v30") {
    process : 1.0;
    temperature : 25.0;
    voltage : 0.3;
  }
  default_operating_conditions : "tt_025C_0v30";
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 60000.0;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  voltage_map ("VPWR", 0.3);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 0.3);
  voltage_map ("VNB", 0.0);
  lu_table_template ("bract_delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
    index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
  }
  power_lut_template ("bract_energy_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
    index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
  }

  cell ("FILL1") {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
  }

  cell ("FILL2") {
    area : 3.1968;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
  }

  cell ("FILL4") {
    area : 6.3936;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
  }

  cell ("INV_X1") {
    area : 3.1968;
    cell_leakage_power : 0.0007879215;
    leakage_power () {
      when : "!A";
      value : 0.0001782453;
    }
    leakage_power () {
      when : "A";
      value : 0.001397598;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002227366;
      rise_capacitance : 0.002227329;
      fall_capacitance : 0.002227404;
      max_transition : 60000.0;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.12;
      max_transition : 60000.0;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "366.8101, 431.0715, 595.177, 1004.176, 2047.254, 4586.956, 11210.03", \
            "527.971, 591.942, 755.939, 1164.858, 2207.521, 4748.237, 11369.39", \
            "893.038, 988.638, 1170.734, 1577.649, 2620.194, 5158.526, 11778.86", \
            "1325.322, 1547.04, 1969.24, 2625.81, 3689.59, 6224.96, 12846.34", \
            "1343.9, 1816.01, 2739.53, 4227.71, 6286.99, 9004.33, 15611.13", \
            "-483.01, 394.03, 2200.25, 5284.62, 9847.14, 15462.87, 22809.18", \
            "-7872.9, -6438.7, -3359.1, 2314.9, 11478.2, 23690.6, 39194.1"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "305.6837, 396.4293, 629.7928, 1213.169, 2704.054, 6332.828, 15798.92", \
            "316.21, 399.074, 629.8, 1213.126, 2703.883, 6333.323, 15795.01", \
            "555.755, 589.856, 730.518, 1223.892, 2703.851, 6333.654, 15800.31", \
            "1342.978, 1403.735, 1508.748, 1712.0, 2795.77, 6333.58, 15797.16", \
            "3047.41, 3221.28, 3516.15, 3898.9, 4357.07, 6710.88, 15797.18", \
            "6340.61, 6799.31, 7649.43, 8806.39, 10055.12, 11201.25, 16929.21", \
            "12619.7, 13568.5, 15481.4, 18522.3, 22309.5, 25826.7, 28966.5"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "982.065, 1197.905, 1745.01, 3096.448, 6537.373, 14913.2, 36734.67", \
            "1158.132, 1375.021, 1925.253, 3282.358, 6729.713, 15099.28, 36927.02", \
            "1645.404, 1860.0, 2407.781, 3769.193, 7217.53, 15605.29, 37416.62", \
            "2955.77, 3164.24, 3702.55, 5054.19, 8502.75, 16893.02, 38707.99", \
            "5912.53, 6319.36, 7094.75, 8455.38, 11879.05, 20244.19, 42070.19", \
            "11702.35, 12519.99, 14168.08, 16862.45, 20732.85, 29036.0, 50802.4", \
            "23812.0, 25237.7, 28233.3, 33568.0, 41725.9, 51955.9, 73525.4"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "991.358, 1285.196, 2040.486, 3928.854, 8754.692, 20496.44, 51131.37", \
            "991.444, 1285.205, 2040.438, 3928.854, 8754.111, 20501.5, 51134.64", \
            "991.444, 1285.211, 2040.358, 3928.843, 8753.853, 20499.05, 51104.03", \
            "1174.63, 1389.75, 2052.07, 3928.98, 8753.81, 20498.93, 51117.1", \
            "2505.7, 2606.19, 2874.54, 4163.37, 8755.16, 20501.32, 51119.54", \
            "5521.15, 5860.48, 6433.01, 7106.96, 9769.2, 20504.62, 51108.29", \
            "11365.9, 12153.6, 13672.1, 15915.5, 18238.2, 23864.4, 51135.4"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0002024858, 0.0002026389, 0.0002026941, 0.0002023247, 0.000200915, 0.0001968917, 0.0001855814", \
            "0.0002009725, 0.0002013217, 0.0002016505, 0.0002015241, 0.0002002855, 0.0001962981, 0.0001847503", \
            "0.0001989116, 0.0001992648, 0.0001997285, 0.0001998329, 0.0001987354, 0.0001949168, 0.0001837683", \
            "0.0001992084, 0.0001987556, 0.0001981039, 0.0001972276, 0.0001957163, 0.0001916206, 0.0001801287", \
            "0.0002117505, 0.0002091879, 0.0002046405, 0.0001985882, 0.0001921552, 0.0001853435, 0.0001721054", \
            "0.0002627863, 0.0002566492, 0.0002446139, 0.0002258485, 0.0002025815, 0.0001802544, 0.0001579825", \
            "0.0004200972, 0.0004088305, 0.0003853147, 0.0003445231, 0.0002847649, 0.0002171471, 0.00014948"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.000008744061, -0.000007731641, -0.000006366848, -0.00000520466, -0.000004586927, -0.000004550205, -0.00000522203", \
            "-0.00001251426, -0.00001124263, -0.000009195029, -0.000007019182, -0.000005530011, -0.0000050198, -0.000005450685", \
            "-0.00001558666, -0.00001463783, -0.0000127796, -0.00001008181, -0.000007493143, -0.00000606822, -0.000006012005", \
            "-0.00001457715, -0.00001451492, -0.00001408085, -0.00001274503, -0.00001034925, -0.000008110788, -0.000007233438", \
            "-0.000001133282, -0.00000264151, -0.000005151806, -0.00000818019, -0.00001005526, -0.000009940908, -0.000009204548", \
            "0.00004930953, 0.00004464634, 0.00003609128, 0.00002404606, 0.000009987549, -0.00000134997, -0.000007996725", \
            "0.0002050579, 0.0001950401, 0.0001751458, 0.0001435768, 0.0001028863, 0.00006017718, 0.00002205933"\
          );
        }
      }
    }
  }

  cell ("TAP") {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
  }
}
