/* Bract standard cells, corner tt_025C_0v30: sky130 'tt' models, 25.0 C, VPWR = VPB = 0.3 V.
   Written by char/liberty.py from ngspice characterization (char/characterize.py)
   of the extracted cell netlists (R+C).  Do not edit: make liberty.
   Delay: input 50.0% to output 50.0% of VPWR.
   Transition: 20.0%-80.0% of VPWR, slew_derate 1.0; inputs are linear ramps.
   index_1 input transition (ns): 200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0
   index_2 output load (pF): 0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12
   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is
   within 0.1% of VPWR of its DC level, less leakage; the rising edge
   also less C_load * VPWR * dV (switching energy, which STA adds as 1/2 C V^2 per edge).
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
    cell_leakage_power : 0.0007879241;
    leakage_power () {
      when : "!A";
      value : 0.00017825;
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
      capacitance : 0.002295245;
      rise_capacitance : 0.002336153;
      fall_capacitance : 0.002254337;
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
            "370.6945, 434.9118, 599.301, 1008.178, 2052.801, 4593.172, 11216.0", \
            "531.608, 595.84, 759.839, 1168.956, 2213.383, 4753.527, 11378.63", \
            "898.496, 993.176, 1174.628, 1582.318, 2624.328, 5165.176, 11788.53", \
            "1334.399, 1556.03, 1976.36, 2630.59, 3695.28, 6233.26, 12856.43", \
            "1358.25, 1829.49, 2753.78, 4236.26, 6293.79, 9012.42, 15622.74", \
            "-464.24, 415.66, 2218.83, 5299.52, 9857.75, 15470.46, 22822.19", \
            "-7848.9, -6416.7, -3336.9, 2330.2, 11496.2, 23722.2, 39219.3"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "306.8363, 397.6071, 631.0276, 1214.366, 2705.335, 6335.861, 15805.42", \
            "316.288, 399.876, 630.999, 1214.422, 2705.286, 6335.872, 15802.72", \
            "551.919, 587.205, 729.174, 1224.592, 2705.244, 6334.805, 15810.31", \
            "1338.797, 1398.929, 1504.282, 1709.9, 2796.26, 6335.43, 15803.72", \
            "3043.73, 3215.73, 3511.75, 3893.29, 4354.24, 6711.39, 15805.07", \
            "6345.22, 6800.11, 7643.45, 8800.33, 10051.21, 11199.39, 16938.67", \
            "12634.4, 13576.3, 15492.5, 18526.0, 22315.2, 25810.9, 28962.9"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "993.623, 1210.34, 1758.124, 3109.355, 6555.797, 14912.23, 36775.46", \
            "1168.773, 1385.583, 1936.493, 3297.539, 6748.843, 15115.92, 36944.0", \
            "1654.303, 1870.055, 2419.16, 3781.101, 7237.96, 15630.91, 37435.03", \
            "2964.06, 3173.72, 3712.48, 5065.13, 8513.99, 16915.5, 38774.75", \
            "5927.28, 6330.81, 7105.12, 8468.78, 11890.77, 20283.51, 42138.68", \
            "11725.5, 12536.36, 14186.65, 16868.94, 20746.49, 29034.85, 50817.8", \
            "23835.2, 25267.6, 28261.4, 33575.4, 41739.5, 51973.2, 73614.7"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "995.073, 1288.664, 2044.019, 3932.564, 8758.374, 20496.85, 51102.59", \
            "995.242, 1288.847, 2044.139, 3932.202, 8757.051, 20497.47, 51093.37", \
            "995.061, 1288.964, 2044.426, 3932.203, 8757.967, 20496.9, 51101.1", \
            "1172.91, 1389.5, 2055.45, 3932.56, 8755.28, 20509.11, 51106.27", \
            "2500.91, 2600.96, 2869.41, 4164.91, 8758.42, 20499.39, 51137.97", \
            "5518.59, 5861.24, 6428.07, 7105.23, 9768.53, 20510.6, 51114.58", \
            "11372.0, 12159.6, 13668.2, 15892.4, 18224.4, 23883.0, 51146.3"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0002074748, 0.0002076515, 0.0002077327, 0.0002074053, 0.0002061681, 0.0002027749, 0.0001946242", \
            "0.0002058892, 0.0002062785, 0.0002066696, 0.0002065854, 0.0002055687, 0.0002021122, 0.0001932026", \
            "0.0002036874, 0.0002040963, 0.0002046573, 0.0002049126, 0.0002040325, 0.0002007985, 0.0001914902", \
            "0.0002038479, 0.0002034405, 0.0002028659, 0.0002021788, 0.0002009621, 0.0001975683, 0.0001892943", \
            "0.0002095624, 0.0002072297, 0.0002036847, 0.000203343, 0.0001972188, 0.0001913179, 0.0001811403", \
            "0.0002467157, 0.0002407743, 0.0002292374, 0.0002157484, 0.0002064695, 0.0001861431, 0.0001671913", \
            "0.0003947381, 0.000383626, 0.0003604503, 0.0003204626, 0.0002701488, 0.0002191228, 0.0001578826"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.00001135623, -0.00001033738, -0.00000884037, -0.000007603763, -0.000006690334, -0.000006971618, -0.000006494469", \
            "-0.00001551536, -0.00001414197, -0.00001199303, -0.000009679585, -0.000007913906, -0.00000799157, -0.00000835606", \
            "-0.00001872916, -0.00001774889, -0.00001573766, -0.0000128166, -0.00001010139, -0.000008314664, -0.000008819182", \
            "-0.00001791693, -0.0000178029, -0.00001725588, -0.0000157474, -0.00001314324, -0.00001067401, -0.00000953627", \
            "-0.000004614739, -0.000006086788, -0.000008516797, -0.00001140843, -0.00001308965, -0.00001272115, -0.00001178756", \
            "0.00004570114, 0.00004105693, 0.00003255853, 0.00002061226, 0.000006715372, -0.000004434416, -0.00001083564", \
            "0.0002024259, 0.0001924306, 0.0001724515, 0.0001402219, 0.00009935541, 0.00005678519, 0.00001898127"\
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
