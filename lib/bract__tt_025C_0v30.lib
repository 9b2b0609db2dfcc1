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
    cell_leakage_power : 0.0007879221;
    leakage_power () {
      when : "!A";
      value : 0.0001782468;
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
      capacitance : 0.002236322;
      rise_capacitance : 0.002236281;
      fall_capacitance : 0.002236363;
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
            "371.0412, 435.2729, 599.465, 1008.418, 2051.315, 4590.864, 11214.07", \
            "532.082, 596.104, 760.093, 1169.023, 2211.692, 4752.273, 11373.64", \
            "899.691, 994.139, 1174.823, 1581.847, 2623.891, 5163.02, 11782.71", \
            "1339.39, 1559.18, 1977.49, 2630.9, 3693.8, 6228.67, 12850.27", \
            "1373.18, 1839.67, 2757.39, 4238.65, 6293.07, 9008.94, 15615.47", \
            "-431.5, 438.85, 2235.24, 5307.42, 9859.78, 15469.28, 22813.51", \
            "-7791.3, -6367.5, -3298.6, 2355.3, 11503.5, 23704.3, 39200.9"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "310.3966, 401.1687, 634.5098, 1217.879, 2708.669, 6338.559, 15803.4", \
            "320.094, 403.449, 634.546, 1217.853, 2708.714, 6337.761, 15799.93", \
            "555.968, 591.053, 733.312, 1228.182, 2708.692, 6338.519, 15805.29", \
            "1345.298, 1405.163, 1508.903, 1713.41, 2799.58, 6338.08, 15803.31", \
            "3056.4, 3227.66, 3519.27, 3899.65, 4357.37, 6714.16, 15801.7", \
            "6366.33, 6820.3, 7661.84, 8810.94, 10055.54, 11201.56, 16932.23", \
            "12672.3, 13613.4, 15512.3, 18539.0, 22316.3, 25827.7, 28967.1"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "996.022, 1211.678, 1758.592, 3110.472, 6551.58, 14925.16, 36740.74", \
            "1171.585, 1388.361, 1938.772, 3296.861, 6741.088, 15123.02, 36942.47", \
            "1658.165, 1873.004, 2421.615, 3782.48, 7231.51, 15616.11, 37442.56", \
            "2968.17, 3176.79, 3715.81, 5066.06, 8516.21, 16887.64, 38691.37", \
            "5938.61, 6341.57, 7110.6, 8469.73, 11892.41, 20257.36, 42084.19", \
            "11751.92, 12562.03, 14198.39, 16882.47, 20744.75, 29045.68, 50815.2", \
            "23894.9, 25310.5, 28290.0, 33608.4, 41746.9, 51968.2, 73537.9"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "1006.844, 1300.566, 2055.685, 3944.298, 8768.897, 20511.28, 51139.44", \
            "1006.852, 1300.577, 2055.808, 3944.39, 8769.247, 20514.29, 51149.63", \
            "1006.861, 1300.572, 2055.804, 3944.265, 8769.097, 20517.27, 51140.88", \
            "1183.92, 1400.73, 2066.55, 3944.05, 8769.11, 20512.22, 51123.62", \
            "2509.79, 2608.19, 2880.34, 4176.22, 8770.57, 20516.6, 51135.23", \
            "5538.76, 5873.47, 6440.37, 7109.01, 9779.57, 20520.26, 51123.15", \
            "11411.6, 12191.3, 13696.1, 15925.6, 18240.0, 23873.9, 51150.6"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0002065586, 0.0002067097, 0.0002067627, 0.0002063954, 0.0002049866, 0.0002010108, 0.0001898249", \
            "0.0002050374, 0.0002053848, 0.0002057141, 0.0002055917, 0.0002043371, 0.0002003653, 0.0001888136", \
            "0.0002029411, 0.0002033022, 0.0002037751, 0.000203887, 0.0002028072, 0.0001989999, 0.0001878442", \
            "0.000203156, 0.000202723, 0.0002020959, 0.0002012602, 0.0001997585, 0.0001957274, 0.0001843506", \
            "0.0002155465, 0.0002130269, 0.0002085398, 0.0002025602, 0.0001961718, 0.0001893736, 0.0001761855", \
            "0.0002663701, 0.0002602954, 0.0002483541, 0.0002296994, 0.0002065309, 0.0001843308, 0.0001620416", \
            "0.0004233937, 0.0004122142, 0.000388829, 0.0003481961, 0.0002885787, 0.0002210792, 0.000153552"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("200.0, 520.0, 1340.0, 3460.0, 8960.0, 23200.0, 60000.0");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.000009059775, -0.000008051344, -0.000006684534, -0.000005513198, -0.000004886634, -0.000004847615, -0.000005523799", \
            "-0.00001288115, -0.00001160662, -0.000009547295, -0.000007350882, -0.000005845926, -0.000005309378, -0.000005745226", \
            "-0.00001603515, -0.00001507522, -0.00001319301, -0.00001046145, -0.000007834705, -0.000006388025, -0.000006300098", \
            "-0.00001512438, -0.00001504272, -0.00001457511, -0.00001319619, -0.00001074448, -0.000008481591, -0.00000758654", \
            "-0.000001800967, -0.000003278412, -0.000005741877, -0.000008710394, -0.00001052352, -0.00001034591, -0.000009553245", \
            "0.00004843847, 0.00004383417, 0.00003536629, 0.00002341161, 0.000009431136, -0.00000183606, -0.000008407211", \
            "0.0002038864, 0.0001939584, 0.0001742012, 0.0001427927, 0.0001022188, 0.00005960694, 0.00002157596"\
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
