/* Bract standard cells, corner ss_100C_1v60: sky130 'ss' models, 100.0 C, VPWR = VPB = 1.6 V.
   Written by char/liberty.py from ngspice characterization (char/characterize.py)
   of the extracted cell netlists (R+C).  Do not edit: make liberty.
   Delay: input 50.0% to output 50.0% of VPWR.
   Transition: 20.0%-80.0% of VPWR, slew_derate 1.0; inputs are linear ramps.
   index_1 input transition (ns): 0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2
   index_2 output load (pF): 0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12
   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is
   within 0.1% of VPWR of its DC level or the input ramp has ended,
   whichever is later, less leakage; the rising edge also less C_load * VPWR * dV
   (switching energy, which STA adds as 1/2 C V^2 per edge).
   Pin capacitance: input charge over the same window / VPWR, mean over the table.
   Leakage: VPWR * I(VPWR) at DC per input state; cell_leakage_power is their mean. */
library ("bract__ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 2.2;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VNB", 0.0);
  lu_table_template ("bract_delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
    index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
  }
  power_lut_template ("bract_energy_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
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
    cell_leakage_power : 1.430961;
    leakage_power () {
      when : "!A";
      value : 0.02956899;
    }
    leakage_power () {
      when : "A";
      value : 2.832353;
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
      capacitance : 0.002912158;
      rise_capacitance : 0.002912261;
      fall_capacitance : 0.002912054;
      max_transition : 2.2;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.12;
      max_transition : 2.2;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02879653, 0.03403559, 0.04696851, 0.0781009, 0.1562004, 0.3453784, 0.8380152", \
            "0.0360093, 0.0410883, 0.0539156, 0.0851861, 0.1635479, 0.3529151, 0.8456324", \
            "0.0514779, 0.0580663, 0.0715561, 0.1024883, 0.1809197, 0.3705261, 0.863531", \
            "0.072468, 0.0829654, 0.1048017, 0.144139, 0.2222764, 0.4117612, 0.904871", \
            "0.100407, 0.116039, 0.149593, 0.211634, 0.316519, 0.506219, 0.998718", \
            "0.142405, 0.16406, 0.211893, 0.305051, 0.470057, 0.724742, 1.217364", \
            "0.213795, 0.24329, 0.30897, 0.440396, 0.687875, 1.092093, 1.741431"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02367374, 0.0306812, 0.04873342, 0.09392856, 0.2094138, 0.4906087, 1.223982", \
            "0.0242331, 0.0306897, 0.0487281, 0.0939319, 0.2094514, 0.4906859, 1.224034", \
            "0.0348677, 0.0392872, 0.0530527, 0.0941295, 0.2094377, 0.4906844, 1.223744", \
            "0.0562023, 0.0635331, 0.0787461, 0.1101245, 0.211202, 0.4906188, 1.223853", \
            "0.088318, 0.100208, 0.124691, 0.167916, 0.249764, 0.494917, 1.223885", \
            "0.140011, 0.157623, 0.195888, 0.266355, 0.382132, 0.582957, 1.229919", \
            "0.238301, 0.261943, 0.315442, 0.422398, 0.612403, 0.896721, 1.424536"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01984641, 0.02278268, 0.02998537, 0.04732815, 0.0909396, 0.1967029, 0.4722771", \
            "0.0264666, 0.0296143, 0.0368495, 0.0543354, 0.0980926, 0.2039331, 0.4795114", \
            "0.0359647, 0.0409815, 0.0515112, 0.0708888, 0.1147656, 0.2207187, 0.4963416", \
            "0.0477002, 0.0553624, 0.0716123, 0.1017201, 0.153858, 0.259799, 0.5354716", \
            "0.060029, 0.071557, 0.096045, 0.14184, 0.221854, 0.348642, 0.623994", \
            "0.067651, 0.084969, 0.121881, 0.191009, 0.31278, 0.507155, 0.82929", \
            "0.054615, 0.080413, 0.135892, 0.240699, 0.426266, 0.724845, 1.221335"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0120027, 0.01558991, 0.0247914, 0.04779771, 0.1066213, 0.2498862, 0.6234053", \
            "0.0141625, 0.0170111, 0.0251679, 0.0477925, 0.1066272, 0.2498866, 0.6233516", \
            "0.0226146, 0.0259953, 0.0332541, 0.051224, 0.1066114, 0.2498806, 0.6234192", \
            "0.0370165, 0.0419954, 0.0526457, 0.0729783, 0.1173617, 0.2499653, 0.6234262", \
            "0.062598, 0.069829, 0.085255, 0.114627, 0.168006, 0.275471, 0.623434", \
            "0.111031, 0.121728, 0.144306, 0.186805, 0.263928, 0.393057, 0.675975", \
            "0.20801, 0.224114, 0.258319, 0.321916, 0.434629, 0.622742, 0.952603"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.006794342, 0.006883913, 0.007023253, 0.007160139, 0.007249511, 0.007293592, 0.007320028", \
            "0.006642609, 0.006708245, 0.006838326, 0.007015313, 0.007167195, 0.007253885, 0.007303712", \
            "0.006619203, 0.006643471, 0.006708696, 0.006847672, 0.007035314, 0.007181443, 0.00727007", \
            "0.006860831, 0.00684086, 0.006816951, 0.00682368, 0.006921675, 0.00707838, 0.00721243", \
            "0.007705078, 0.007627401, 0.007487024, 0.007297011, 0.00712466, 0.00709218, 0.007174056", \
            "0.01004367, 0.009870075, 0.009543352, 0.009043452, 0.00840239, 0.007800208, 0.007447924", \
            "0.01621436, 0.01588526, 0.01522966, 0.01417734, 0.01271341, 0.01101074, 0.009302637"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0007546121, -0.0006783746, -0.0005707619, -0.0004769758, -0.000421595, -0.0003965656, -0.000386015", \
            "-0.0009662042, -0.0008813431, -0.0007380752, -0.0005827147, -0.0004738272, -0.0004198097, -0.0003956586", \
            "-0.001137007, -0.001074472, -0.0009423532, -0.0007489029, -0.0005707421, -0.0004662809, -0.000415262", \
            "-0.001079026, -0.001073836, -0.001030623, -0.0009008722, -0.000701982, -0.0005411323, -0.0004490436", \
            "-0.0004086993, -0.0004994473, -0.0006358715, -0.0007400268, -0.0007113584, -0.00058637, -0.0004757647", \
            "0.001812682, 0.001580558, 0.001142278, 0.0005373475, -0.000009115606, -0.0002743299, -0.0003422883", \
            "0.00792631, 0.007513926, 0.006657422, 0.005213134, 0.00333051, 0.001725252, 0.0007048529"\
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
