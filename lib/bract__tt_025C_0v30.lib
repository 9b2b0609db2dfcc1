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
      capacitance : 0.002339235;
      rise_capacitance : 0.00233919;
      fall_capacitance : 0.00233928;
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
            "370.5363, 434.8696, 599.126, 1008.161, 2051.369, 4591.44, 11209.69", \
            "531.564, 595.698, 759.81, 1168.748, 2212.019, 4751.439, 11374.29", \
            "898.433, 993.169, 1174.437, 1581.455, 2624.343, 5162.99, 11785.56", \
            "1334.539, 1555.74, 1975.9, 2630.36, 3694.37, 6229.39, 12848.82", \
            "1359.88, 1829.79, 2753.83, 4234.62, 6292.27, 9008.47, 15615.14", \
            "-460.68, 415.33, 2218.54, 5301.61, 9856.37, 15468.49, 22813.3", \
            "-7841.9, -6410.4, -3333.1, 2334.7, 11493.1, 23700.3, 39200.0"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "306.8099, 397.5338, 630.8485, 1214.261, 2704.992, 6335.201, 15799.19", \
            "316.171, 399.609, 630.9, 1214.206, 2704.979, 6334.031, 15798.48", \
            "551.985, 586.777, 729.158, 1224.326, 2704.953, 6334.964, 15797.92", \
            "1338.344, 1399.01, 1503.978, 1709.04, 2795.8, 6333.92, 15800.16", \
            "3044.35, 3217.38, 3511.14, 3893.71, 4353.17, 6710.68, 15798.29", \
            "6343.09, 6800.78, 7647.68, 8801.27, 10048.82, 11196.83, 16928.14", \
            "12630.8, 13577.5, 15485.6, 18521.7, 22305.3, 25820.8, 28962.6"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "993.121, 1209.063, 1756.842, 3108.825, 6551.154, 14922.04, 36744.05", \
            "1168.092, 1385.125, 1936.598, 3295.813, 6739.061, 15113.42, 36927.93", \
            "1654.104, 1868.73, 2418.569, 3780.321, 7229.85, 15606.04, 37426.2", \
            "2963.77, 3172.45, 3712.11, 5063.79, 8514.61, 16905.06, 38702.44", \
            "5927.1, 6331.72, 7105.43, 8465.96, 11888.72, 20254.45, 42061.75", \
            "11724.65, 12540.15, 14185.56, 16874.9, 20741.51, 29041.81, 50810.3", \
            "23843.6, 25266.7, 28257.7, 33587.6, 41738.6, 51964.4, 73534.6"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "995.0, 1288.818, 2044.033, 3932.516, 8757.156, 20499.39, 51133.01", \
            "995.13, 1288.827, 2044.258, 3932.47, 8757.408, 20499.43, 51105.56", \
            "995.015, 1288.826, 2044.088, 3932.44, 8757.465, 20503.58, 51118.63", \
            "1172.96, 1389.53, 2054.7, 3932.39, 8757.22, 20502.79, 51117.05", \
            "2499.83, 2600.35, 2869.7, 4164.41, 8758.82, 20504.5, 51116.16", \
            "5518.63, 5857.3, 6428.44, 7100.54, 9767.62, 20508.88, 51108.77", \
            "11373.5, 12159.0, 13672.7, 15911.2, 18231.5, 23862.6, 51139.0"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0002074541, 0.0002076246, 0.0002076991, 0.0002073434, 0.0002059389, 0.0002019246, 0.0001905355", \
            "0.0002058663, 0.0002062484, 0.0002066178, 0.000206526, 0.0002052828, 0.0002013511, 0.0001898982", \
            "0.0002036869, 0.0002040874, 0.0002046228, 0.0002047883, 0.0002037357, 0.0001999461, 0.0001886663", \
            "0.0002038497, 0.00020344, 0.0002028657, 0.000202094, 0.000200642, 0.0001965911, 0.000185227", \
            "0.0002162592, 0.0002137337, 0.0002092524, 0.0002033231, 0.0001970097, 0.0001902718, 0.0001771062", \
            "0.0002671864, 0.0002610838, 0.0002491011, 0.0002304168, 0.0002072937, 0.0001851918, 0.0001629303", \
            "0.0004244054, 0.0004131595, 0.0003896908, 0.0003489749, 0.0002893158, 0.0002218344, 0.0001545309"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.00001146748, -0.00001038623, -0.000008928368, -0.00000768743, -0.000007021428, -0.000006969166, -0.000007630403", \
            "-0.00001546597, -0.00001411089, -0.0000119276, -0.000009607195, -0.000008022681, -0.000007455777, -0.000007879718", \
            "-0.00001875999, -0.00001773969, -0.00001574478, -0.00001286194, -0.00001009656, -0.000008576887, -0.000008451163", \
            "-0.00001792757, -0.00001781273, -0.0000172716, -0.00001576828, -0.0000131529, -0.00001072682, -0.00000975111", \
            "-0.000004614717, -0.000006088626, -0.000008524202, -0.00001142267, -0.00001310875, -0.00001276638, -0.00001184849", \
            "0.00004571095, 0.00004107814, 0.00003258039, 0.00002063579, 0.000006717265, -0.000004431534, -0.00001083101", \
            "0.0002013474, 0.0001913577, 0.0001715239, 0.0001400331, 0.00009944388, 0.00005688113, 0.00001897807"\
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
