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
    cell_leakage_power : 0.0007879209;
    leakage_power () {
      when : "!A";
      value : 0.0001782445;
    }
    leakage_power () {
      when : "A";
      value : 0.001397597;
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
      capacitance : 0.002239119;
      rise_capacitance : 0.002239101;
      fall_capacitance : 0.002239136;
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
            "372.4891, 436.6811, 600.763, 1009.644, 2052.664, 4593.469, 11213.03", \
            "533.54, 597.564, 761.555, 1170.133, 2213.619, 4752.253, 11376.67", \
            "902.107, 996.046, 1176.285, 1583.277, 2625.931, 5163.948, 11786.95", \
            "1344.716, 1563.85, 1981.53, 2632.68, 3696.07, 6231.93, 12848.79", \
            "1386.42, 1849.31, 2765.65, 4242.06, 6295.42, 9010.35, 15619.43", \
            "-409.16, 458.2, 2249.22, 5322.13, 9864.82, 15471.79, 22815.29", \
            "-7754.1, -6335.4, -3277.7, 2369.8, 11514.0, 23712.8, 39204.3"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "312.5873, 403.3337, 636.6437, 1219.911, 2710.697, 6341.246, 15805.38", \
            "322.087, 405.517, 636.659, 1219.934, 2710.722, 6341.16, 15807.52", \
            "556.736, 592.31, 734.906, 1230.173, 2710.742, 6341.176, 15810.19", \
            "1346.929, 1406.261, 1510.033, 1714.45, 2801.42, 6341.37, 15804.02", \
            "3059.99, 3230.5, 3521.47, 3900.6, 4357.38, 6716.5, 15804.53", \
            "6376.47, 6830.45, 7664.23, 8814.25, 10057.12, 11202.6, 16939.08", \
            "12696.7, 13635.6, 15536.0, 18556.7, 22316.6, 25831.0, 28967.7"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "1000.779, 1216.115, 1763.121, 3115.868, 6554.428, 14930.77, 36757.25", \
            "1176.135, 1393.44, 1943.271, 3300.03, 6748.278, 15111.75, 36934.86", \
            "1663.005, 1877.797, 2425.82, 3787.069, 7239.59, 15623.7, 37411.64", \
            "2972.94, 3181.33, 3720.9, 5072.2, 8522.38, 16910.88, 38711.7", \
            "5949.32, 6349.84, 7116.08, 8473.34, 11897.37, 20269.51, 42094.18", \
            "11772.96, 12580.39, 14213.03, 16890.89, 20752.46, 29052.47, 50817.8", \
            "23929.7, 25342.4, 28319.7, 33619.8, 41754.0, 51973.0, 73523.9"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "1014.045, 1307.87, 2063.105, 3951.216, 8778.186, 20526.12, 51143.0", \
            "1013.835, 1307.529, 2063.107, 3951.852, 8777.395, 20523.8, 51147.78", \
            "1013.975, 1307.739, 2062.999, 3951.192, 8777.347, 20526.91, 51137.57", \
            "1188.8, 1406.78, 2073.45, 3951.16, 8777.5, 20527.73, 51138.67", \
            "2512.85, 2610.99, 2884.4, 4182.3, 8777.61, 20525.03, 51150.4", \
            "5549.27, 5881.06, 6444.93, 7111.2, 9784.69, 20526.64, 51135.19", \
            "11432.6, 12207.5, 13707.4, 15932.3, 18241.9, 23885.0, 51163.9"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0002068232, 0.000206965, 0.0002070038, 0.0002066159, 0.0002051756, 0.0002013388, 0.000190511", \
            "0.0002053162, 0.0002056512, 0.0002059625, 0.0002058192, 0.0002045268, 0.000200785, 0.0001896944", \
            "0.0002032252, 0.0002035786, 0.0002040325, 0.0002041206, 0.0002030058, 0.000199375, 0.0001886433", \
            "0.0002034217, 0.0002029948, 0.0002023505, 0.0002015004, 0.0001999413, 0.0001960314, 0.0001848716", \
            "0.0002157552, 0.0002132511, 0.0002087835, 0.0002027848, 0.0001963661, 0.0001896778, 0.0001773856", \
            "0.0002664812, 0.0002604452, 0.0002485377, 0.0002299126, 0.0002068012, 0.0001846517, 0.000162881", \
            "0.0004233827, 0.0004122508, 0.0003889376, 0.0003483838, 0.0002888396, 0.0002215189, 0.0001544623"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.000007828565, -0.000006833259, -0.000005480902, -0.000004316558, -0.000003693933, -0.000003646381, -0.000004298851", \
            "-0.00001163454, -0.00001037171, -0.000008330443, -0.00000614983, -0.000004645323, -0.000004126591, -0.000004550319", \
            "-0.00001478849, -0.00001383554, -0.00001196568, -0.000009248588, -0.00000662715, -0.000005180281, -0.000005131402", \
            "-0.00001389385, -0.00001381237, -0.00001334698, -0.000011973, -0.000009530832, -0.000007250061, -0.000006358893", \
            "-0.0000006083267, -0.000002077027, -0.000004530492, -0.000007495355, -0.000009307344, -0.000009120312, -0.000008332282", \
            "0.00004954807, 0.00004496782, 0.00003653116, 0.00002461627, 0.00001064952, -0.0000006157618, -0.000007192798", \
            "0.0002048346, 0.0001949608, 0.0001752859, 0.0001439218, 0.0001034296, 0.00006079798, 0.00002276155"\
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
