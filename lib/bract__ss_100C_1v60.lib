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
      value : 0.02956904;
    }
    leakage_power () {
      when : "A";
      value : 2.832352;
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
      capacitance : 0.002921117;
      rise_capacitance : 0.00292121;
      fall_capacitance : 0.002921024;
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
            "0.02901397, 0.03426142, 0.04723114, 0.0784583, 0.1567673, 0.3463989, 0.8403002", \
            "0.0362254, 0.0413169, 0.0541746, 0.0855288, 0.1641253, 0.3539588, 0.8479868", \
            "0.05182, 0.0583621, 0.0718021, 0.1028123, 0.1814561, 0.3715023, 0.865747", \
            "0.0730671, 0.0834877, 0.1052168, 0.1444721, 0.2227779, 0.4127139, 0.906974", \
            "0.101342, 0.116876, 0.150284, 0.212177, 0.317015, 0.507133, 1.000891", \
            "0.143727, 0.165272, 0.212931, 0.305919, 0.470815, 0.725612, 1.219384", \
            "0.215634, 0.244992, 0.310453, 0.441696, 0.689016, 1.093379, 1.743253"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02409224, 0.03112484, 0.0492411, 0.09458499, 0.2104787, 0.4927601, 1.22843", \
            "0.0246002, 0.0311088, 0.049239, 0.0946029, 0.2105097, 0.4926736, 1.228497", \
            "0.0350972, 0.0395876, 0.053468, 0.0947741, 0.210477, 0.4927576, 1.228284", \
            "0.0566225, 0.0639136, 0.0791043, 0.1106393, 0.2122194, 0.492705, 1.228622", \
            "0.088975, 0.10078, 0.125172, 0.168397, 0.250628, 0.496905, 1.228464", \
            "0.140977, 0.158489, 0.196621, 0.266975, 0.382877, 0.584594, 1.234316", \
            "0.239621, 0.263152, 0.316504, 0.423294, 0.613347, 0.898158, 1.428467"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02015121, 0.023086, 0.0302901, 0.04764217, 0.0912894, 0.1971493, 0.4729149", \
            "0.0267959, 0.0299046, 0.0371487, 0.0546521, 0.0984341, 0.204361, 0.4801793", \
            "0.0364089, 0.0413889, 0.0518675, 0.071199, 0.1151127, 0.2211464, 0.4970101", \
            "0.0482968, 0.0559081, 0.0720945, 0.1021267, 0.1542081, 0.2602605, 0.536177", \
            "0.060856, 0.072303, 0.096692, 0.142391, 0.222346, 0.349094, 0.624682", \
            "0.068821, 0.086028, 0.122779, 0.191765, 0.313449, 0.507812, 0.829989", \
            "0.056279, 0.081914, 0.137175, 0.241752, 0.4272, 0.725809, 1.222422"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01222554, 0.01580163, 0.02499002, 0.04796973, 0.1067181, 0.2498082, 0.6228715", \
            "0.0143108, 0.0171737, 0.0253408, 0.0479657, 0.1067257, 0.249804, 0.6228699", \
            "0.02283, 0.0261756, 0.0333675, 0.0513533, 0.1067163, 0.2497774, 0.6228649", \
            "0.0373461, 0.0422839, 0.0528676, 0.0731028, 0.1173987, 0.2498969, 0.6228155", \
            "0.063086, 0.070256, 0.085604, 0.114872, 0.168083, 0.275319, 0.622875", \
            "0.11176, 0.12237, 0.144833, 0.18721, 0.26419, 0.393006, 0.675356", \
            "0.209096, 0.225081, 0.25914, 0.322557, 0.435104, 0.623042, 0.95226"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.006908205, 0.006997655, 0.007138324, 0.007278138, 0.007369827, 0.007415682, 0.007442892", \
            "0.006756644, 0.006822209, 0.006952752, 0.007131663, 0.007287944, 0.007376358, 0.007427215", \
            "0.006732266, 0.00675663, 0.006822156, 0.006961943, 0.007151551, 0.007301501, 0.007391974", \
            "0.006972644, 0.006952954, 0.006929627, 0.006936878, 0.007036856, 0.007196518, 0.007333055", \
            "0.00781439, 0.007737595, 0.007598479, 0.007409393, 0.007238097, 0.007208446, 0.00729308", \
            "0.01014761, 0.009975819, 0.009651684, 0.009154745, 0.008515938, 0.007914154, 0.007564388", \
            "0.0163077, 0.01598148, 0.0153306, 0.0142836, 0.01282467, 0.01112686, 0.009419422"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0007598038, -0.0006844966, -0.0005783721, -0.0004860229, -0.000431526, -0.0004069051, -0.0003965479", \
            "-0.0009742595, -0.0008895623, -0.0007468843, -0.0005923831, -0.0004840648, -0.0004304196, -0.0004063793", \
            "-0.001148983, -0.001085872, -0.0009531499, -0.0007594684, -0.0005814302, -0.0004770948, -0.0004261092", \
            "-0.001096734, -0.001090181, -0.001045018, -0.0009134363, -0.0007135084, -0.0005522865, -0.0004600525", \
            "-0.0004345472, -0.0005230269, -0.0006560045, -0.0007564912, -0.0007249613, -0.0005983825, -0.0004871378", \
            "0.001776044, 0.001546759, 0.001113236, 0.0005140423, -0.00002712875, -0.0002887397, -0.0003547162", \
            "0.007875689, 0.007466561, 0.006615621, 0.005178607, 0.003303784, 0.001704905, 0.0006892289"\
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
