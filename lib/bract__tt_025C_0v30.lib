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
    cell_leakage_power : 0.0007879167;
    leakage_power () {
      when : "!A";
      value : 0.0001782362;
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
      capacitance : 0.002570739;
      rise_capacitance : 0.002570726;
      fall_capacitance : 0.002570753;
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
            "387.4667, 452.0562, 616.506, 1026.037, 2069.827, 4609.89, 11233.02", \
            "548.33, 612.624, 777.264, 1186.56, 2230.24, 4770.757, 11392.77", \
            "923.357, 1014.836, 1191.847, 1599.567, 2642.11, 5182.268, 11803.9", \
            "1383.11, 1597.57, 2008.33, 2651.22, 3712.25, 6246.84, 12867.16", \
            "1447.38, 1905.27, 2810.54, 4274.29, 6316.76, 9025.97, 15632.84", \
            "-323.06, 537.45, 2317.15, 5377.84, 9901.62, 15494.62, 22828.7", \
            "-7646.5, -6231.4, -3185.5, 2448.3, 11570.0, 23749.7, 39228.1"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "315.7441, 406.5046, 639.8415, 1223.195, 2713.812, 6344.555, 15810.96", \
            "321.118, 406.756, 639.878, 1223.271, 2713.923, 6344.294, 15810.62", \
            "540.29, 578.996, 728.015, 1230.914, 2714.049, 6344.605, 15806.74", \
            "1323.907, 1383.567, 1488.465, 1700.28, 2799.65, 6344.4, 15806.96", \
            "3041.75, 3208.22, 3496.14, 3874.72, 4339.33, 6712.66, 15809.45", \
            "6379.55, 6826.95, 7651.19, 8790.36, 10030.66, 11181.53, 16936.57", \
            "12722.8, 13656.9, 15545.3, 18549.6, 22296.0, 25804.2, 28945.4"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "1045.774, 1263.706, 1813.329, 3167.743, 6608.42, 14971.35, 36800.8", \
            "1216.25, 1435.308, 1989.303, 3350.423, 6797.647, 15171.46, 36967.29", \
            "1697.924, 1914.285, 2467.168, 3831.216, 7288.67, 15661.16, 37481.28", \
            "3004.76, 3214.45, 3756.1, 5112.08, 8567.44, 16948.8, 38747.12", \
            "6002.49, 6396.52, 7152.95, 8508.19, 11932.8, 20317.23, 42120.04", \
            "11852.98, 12655.43, 14274.33, 16935.54, 20785.09, 29092.74, 50840.2", \
            "24039.2, 25442.9, 28400.6, 33684.1, 41805.8, 52007.3, 73594.9"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "1024.033, 1317.897, 2073.119, 3961.528, 8786.545, 20529.48, 51154.46", \
            "1024.119, 1317.889, 2073.092, 3961.504, 8786.584, 20533.35, 51137.14", \
            "1024.129, 1317.969, 2073.301, 3961.48, 8787.63, 20529.24, 51134.0", \
            "1178.38, 1401.72, 2079.12, 3961.71, 8786.14, 20532.33, 51135.9", \
            "2484.38, 2581.89, 2863.42, 4177.9, 8787.41, 20531.18, 51145.95", \
            "5536.86, 5862.22, 6419.21, 7083.04, 9774.5, 20537.51, 51144.3", \
            "11446.4, 12216.4, 13700.9, 15905.9, 18211.1, 23876.7, 51170.1"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0002249184, 0.0002251453, 0.0002252892, 0.0002249851, 0.0002236265, 0.0002197042, 0.0002086208", \
            "0.000223067, 0.0002235595, 0.0002240715, 0.0002241013, 0.0002229493, 0.000219116, 0.0002079837", \
            "0.0002204518, 0.000221018, 0.0002217994, 0.0002221995, 0.0002213353, 0.0002176366, 0.0002062614", \
            "0.0002200586, 0.000219834, 0.000219555, 0.0002191832, 0.0002180381, 0.0002142865, 0.0002026971", \
            "0.0002318519, 0.0002294966, 0.0002253212, 0.0002198588, 0.0002140607, 0.0002076778, 0.0001948849", \
            "0.0002821884, 0.0002762563, 0.0002645614, 0.0002463015, 0.0002237743, 0.0002021356, 0.0001805442", \
            "0.0004387565, 0.0004276971, 0.0004045532, 0.0003642597, 0.0003051713, 0.0002382938, 0.0001716097"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0000172073, -0.00001589012, -0.00001410789, -0.00001258194, -0.00001174718, -0.00001162571, -0.0000122426", \
            "-0.00002204057, -0.00002039162, -0.00001773246, -0.00001489932, -0.00001294277, -0.00001218897, -0.00001255047", \
            "-0.00002617959, -0.00002489782, -0.00002241509, -0.00001885739, -0.00001543854, -0.00001352119, -0.0000131932", \
            "-0.0000260466, -0.00002573218, -0.00002479969, -0.0000226664, -0.00001924403, -0.00001613305, -0.00001471902", \
            "-0.00001331906, -0.00001463546, -0.00001677298, -0.00001917641, -0.00002013495, -0.00001892398, -0.00001725713", \
            "0.00003640321, 0.00003194211, 0.00002372714, 0.0000121994, -0.000001152434, -0.00001152749, -0.00001705726", \
            "0.0001912833, 0.0001815181, 0.0001620218, 0.0001309633, 0.00009091105, 0.00004889645, 0.00001182676"\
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
