/* Bract standard cells, corner tt_025C_1v80: sky130 'tt' models, 25.0 C, VPWR = VPB = 1.8 V.
   Written by char/liberty.py from ngspice characterization (char/characterize.py)
   of the extracted cell netlists (R+C).  Do not edit: make liberty.
   Delay: input 50.0% to output 50.0% of VPWR.
   Transition: 20.0%-80.0% of VPWR, slew_derate 1.0; inputs are linear ramps.
   index_1 input transition (ns): 0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5
   index_2 output load (pF): 0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12
   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is
   within 0.1% of VPWR of its DC level or the input ramp has ended,
   whichever is later, less leakage; the rising edge also less C_load * VPWR * dV
   (switching energy, which STA adds as 1/2 C V^2 per edge).
   Pin capacitance: input charge over the same window / VPWR, mean over the table.
   Leakage: VPWR * I(VPWR) at DC per input state; cell_leakage_power is their mean. */
library ("bract__tt_025C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0.0);
  lu_table_template ("bract_delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
    index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
  }
  power_lut_template ("bract_energy_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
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
    cell_leakage_power : 0.2667939;
    leakage_power () {
      when : "!A";
      value : 0.006763833;
    }
    leakage_power () {
      when : "A";
      value : 0.526824;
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
      capacitance : 0.002952289;
      rise_capacitance : 0.002952339;
      fall_capacitance : 0.00295224;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.12;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02115322, 0.02536344, 0.03573896, 0.06059803, 0.1227321, 0.27304, 0.6644504", \
            "0.02582666, 0.02985605, 0.04006589, 0.0649943, 0.1273756, 0.2778865, 0.6693555", \
            "0.0365253, 0.0414327, 0.0516235, 0.0761424, 0.1385024, 0.2892013, 0.6808815", \
            "0.0518976, 0.0591876, 0.07458, 0.1029602, 0.164495, 0.3149547, 0.706734", \
            "0.0782658, 0.0883766, 0.1107054, 0.1536291, 0.2292771, 0.378184, 0.769168", \
            "0.12864, 0.141856, 0.171497, 0.231749, 0.344871, 0.528847, 0.916265", \
            "0.230132, 0.247623, 0.286771, 0.366277, 0.523264, 0.797248, 1.263173"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01795738, 0.02357256, 0.03803074, 0.07418046, 0.1665373, 0.3914421, 0.9777189", \
            "0.01819484, 0.02356426, 0.03802637, 0.07417847, 0.1665504, 0.3914343, 0.9776438", \
            "0.0250937, 0.028931, 0.0404914, 0.0741873, 0.1665618, 0.3914582, 0.9775864", \
            "0.0382666, 0.0441023, 0.0562591, 0.0829798, 0.1669672, 0.3913832, 0.9778056", \
            "0.0578177, 0.0666326, 0.0855227, 0.1200571, 0.1894093, 0.3926708, 0.977792", \
            "0.092422, 0.103707, 0.129805, 0.182193, 0.274165, 0.444698, 0.979247", \
            "0.163618, 0.177075, 0.208966, 0.278003, 0.415351, 0.638415, 1.087674"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01287125, 0.01487413, 0.01978203, 0.03160078, 0.06134297, 0.133482, 0.3214145", \
            "0.01646063, 0.01881256, 0.02377626, 0.03567078, 0.065485, 0.1376629, 0.3256327", \
            "0.0200061, 0.0236567, 0.0312901, 0.0452994, 0.0751554, 0.1473852, 0.3353808", \
            "0.0213475, 0.0267495, 0.0382533, 0.0596711, 0.0969517, 0.1692316, 0.3572169", \
            "0.0157045, 0.0236426, 0.0406278, 0.0728212, 0.1300258, 0.2216014, 0.409611", \
            "-0.009962, 0.001596, 0.026447, 0.073751, 0.159011, 0.298415, 0.531729", \
            "-0.085805, -0.069441, -0.033768, 0.034994, 0.159929, 0.36685, 0.720258"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00778199, 0.01021504, 0.01645166, 0.03201055, 0.07175584, 0.1685448, 0.4208731", \
            "0.0098337, 0.01165739, 0.0169888, 0.03199298, 0.07175736, 0.1685458, 0.4209057", \
            "0.0156866, 0.0181631, 0.0235239, 0.0353646, 0.0718623, 0.1685505, 0.4209041", \
            "0.025241, 0.0288314, 0.0365313, 0.0511652, 0.0811389, 0.1689515, 0.4209058", \
            "0.0434305, 0.048552, 0.0595454, 0.0807628, 0.1194847, 0.1920684, 0.4215211", \
            "0.078724, 0.086067, 0.101795, 0.131831, 0.187463, 0.281611, 0.471545", \
            "0.150199, 0.160339, 0.182752, 0.225912, 0.304556, 0.439206, 0.678222"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.008341033, 0.008471721, 0.008683295, 0.008899879, 0.009043925, 0.009109309, 0.009132724", \
            "0.00815784, 0.0082401, 0.0084145, 0.008671799, 0.008908059, 0.009043356, 0.009107685", \
            "0.008206694, 0.008223921, 0.008286249, 0.008450858, 0.00871023, 0.008926976, 0.009050399", \
            "0.008713087, 0.008664291, 0.008588972, 0.008534078, 0.00860544, 0.008794628, 0.008968937", \
            "0.01035718, 0.01021491, 0.009956364, 0.009580774, 0.009171799, 0.008959318, 0.008967254", \
            "0.01477935, 0.01446873, 0.01389495, 0.01302739, 0.01185708, 0.01062172, 0.009718549", \
            "0.02584392, 0.0252971, 0.02418492, 0.02239545, 0.01995301, 0.01697105, 0.01370605"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.001114737, -0.001025626, -0.0009035461, -0.0008007979, -0.0007415734, -0.0007150476, -0.000703599", \
            "-0.001348829, -0.001249798, -0.001086381, -0.0009146717, -0.0007973603, -0.0007399685, -0.0007141034", \
            "-0.001530331, -0.001458594, -0.001306812, -0.001090796, -0.0008986312, -0.0007883064, -0.0007345858", \
            "-0.001355562, -0.001380622, -0.00136092, -0.001228682, -0.001020213, -0.0008571536, -0.000765587", \
            "0.00001359491, -0.0002047742, -0.0005587689, -0.0008708924, -0.0009394788, -0.0008565734, -0.0007709885", \
            "0.004309134, 0.003855376, 0.002956815, 0.001610974, 0.000351446, -0.0002557045, -0.0004965939", \
            "0.01531425, 0.01460612, 0.01308357, 0.01035402, 0.006458838, 0.00308435, 0.001199029"\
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
