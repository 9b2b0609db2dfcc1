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
    cell_leakage_power : 1.43096;
    leakage_power () {
      when : "!A";
      value : 0.02956893;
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
      capacitance : 0.002923935;
      rise_capacitance : 0.002924042;
      fall_capacitance : 0.002923828;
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
            "0.02927663, 0.03451178, 0.04745199, 0.0786282, 0.1568343, 0.3462592, 0.8395789", \
            "0.0364647, 0.0415491, 0.0543914, 0.0857026, 0.1641858, 0.3537942, 0.8472223", \
            "0.0520956, 0.0586122, 0.0720124, 0.1029897, 0.1815406, 0.3713853, 0.865002", \
            "0.0734148, 0.0838017, 0.1054771, 0.1446644, 0.2228756, 0.4126078, 0.906349", \
            "0.101769, 0.11727, 0.150608, 0.21242, 0.317149, 0.507017, 1.000183", \
            "0.144247, 0.165743, 0.213325, 0.306219, 0.470984, 0.725612, 1.218764", \
            "0.21627, 0.245557, 0.310938, 0.442036, 0.689211, 1.093351, 1.742928"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02424136, 0.03125904, 0.0493396, 0.0945887, 0.2102166, 0.4917847, 1.225746", \
            "0.024728, 0.0312514, 0.0493361, 0.0945936, 0.2102021, 0.4917717, 1.225718", \
            "0.0351831, 0.0396685, 0.0535515, 0.0947521, 0.2102203, 0.4917298, 1.225706", \
            "0.0568363, 0.0640778, 0.0791952, 0.1106062, 0.2119324, 0.4917274, 1.22573", \
            "0.089333, 0.1011, 0.125377, 0.168449, 0.250361, 0.495904, 1.225778", \
            "0.14148, 0.158951, 0.196978, 0.267168, 0.382728, 0.58376, 1.231834", \
            "0.24027, 0.263759, 0.317035, 0.423691, 0.613541, 0.897618, 1.426242"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02012547, 0.02305905, 0.03026499, 0.04763004, 0.0913115, 0.1972381, 0.473194", \
            "0.0267828, 0.0298838, 0.0371282, 0.0546381, 0.0984573, 0.2044625, 0.4804553", \
            "0.0364382, 0.0414014, 0.0518634, 0.071188, 0.1151277, 0.2212406, 0.4972893", \
            "0.048394, 0.0559818, 0.0721373, 0.1021389, 0.1542189, 0.260326, 0.5364178", \
            "0.061056, 0.072468, 0.096806, 0.142453, 0.222381, 0.349162, 0.624939", \
            "0.069173, 0.086334, 0.123004, 0.191903, 0.313536, 0.507902, 0.830211", \
            "0.056863, 0.08243, 0.137584, 0.242049, 0.427372, 0.725965, 1.222715"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01230236, 0.01589031, 0.02510565, 0.04815266, 0.1070699, 0.2505573, 0.6245993", \
            "0.0143791, 0.0172558, 0.0254552, 0.0481473, 0.1070742, 0.2505511, 0.6246414", \
            "0.0229027, 0.0262531, 0.033459, 0.0515258, 0.1070616, 0.2505645, 0.6245814", \
            "0.0374394, 0.042373, 0.0529625, 0.0732418, 0.1177211, 0.2506214, 0.6245914", \
            "0.063216, 0.070373, 0.085708, 0.115004, 0.168341, 0.276048, 0.624642", \
            "0.111951, 0.122536, 0.144969, 0.187345, 0.264391, 0.393541, 0.677039", \
            "0.209372, 0.225327, 0.25934, 0.322704, 0.435317, 0.623417, 0.953643"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.006922659, 0.007010851, 0.007148418, 0.007284106, 0.007371349, 0.00741039, 0.007421145", \
            "0.006767359, 0.006832756, 0.006962315, 0.007138447, 0.00729001, 0.007370523, 0.007404669", \
            "0.006739718, 0.006764394, 0.006830387, 0.006969223, 0.007155889, 0.007295841, 0.007371347", \
            "0.006977138, 0.006957891, 0.006935207, 0.006943374, 0.00704129, 0.007192858, 0.007312747", \
            "0.007815823, 0.007739713, 0.007601452, 0.007412993, 0.007243122, 0.007204642, 0.007273093", \
            "0.01014502, 0.009974437, 0.009651604, 0.009155705, 0.008516147, 0.00791491, 0.007547281", \
            "0.01630007, 0.01597527, 0.01532652, 0.01428087, 0.01282163, 0.01111662, 0.009414314"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0007239725, -0.0006493662, -0.0005434811, -0.0004504877, -0.0003951525, -0.0003700834, -0.0003595222", \
            "-0.0009363185, -0.0008524852, -0.000710753, -0.0005563517, -0.0004475425, -0.0003934016, -0.0003690845", \
            "-0.001110509, -0.001047961, -0.0009161456, -0.0007231131, -0.0005448978, -0.0004401028, -0.0003888197", \
            "-0.001058489, -0.001052141, -0.001007526, -0.0008767543, -0.0006770945, -0.0005155139, -0.0004228671", \
            "-0.0003971922, -0.000485435, -0.0006183061, -0.0007192439, -0.0006884007, -0.0005618645, -0.0004501842", \
            "0.001811219, 0.001582755, 0.00115031, 0.0005518254, 0.00001023027, -0.0002520398, -0.0003180077", \
            "0.00790738, 0.007499511, 0.006650571, 0.005215722, 0.003342172, 0.001743079, 0.0007264585"\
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
