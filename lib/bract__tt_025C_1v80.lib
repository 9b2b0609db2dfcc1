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
      value : 0.006763885;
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
      capacitance : 0.002961247;
      rise_capacitance : 0.002961282;
      fall_capacitance : 0.002961212;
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
            "0.02129421, 0.02551525, 0.03592763, 0.06088381, 0.1232252, 0.2740225, 0.6665819", \
            "0.02597584, 0.03001481, 0.04025428, 0.0652696, 0.1278742, 0.2788431, 0.6715472", \
            "0.036766, 0.0416414, 0.0518091, 0.0764062, 0.1389623, 0.2901596, 0.6830277", \
            "0.0523133, 0.0595519, 0.0748769, 0.1032088, 0.164928, 0.315861, 0.708839", \
            "0.0788984, 0.0889566, 0.1112057, 0.1540493, 0.2297003, 0.379079, 0.77117", \
            "0.129513, 0.142666, 0.172226, 0.23241, 0.345516, 0.529657, 0.918244", \
            "0.231321, 0.248735, 0.287775, 0.367215, 0.524235, 0.798414, 1.264954"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01830321, 0.02394038, 0.03845861, 0.07476356, 0.1675333, 0.39332, 0.9822041", \
            "0.01850544, 0.02392171, 0.03845482, 0.07476748, 0.1674992, 0.39332, 0.9822176", \
            "0.0252998, 0.0291951, 0.0408588, 0.0747655, 0.1675012, 0.3933143, 0.9821306", \
            "0.0385916, 0.0444147, 0.0565315, 0.0834607, 0.1679031, 0.3933392, 0.9820811", \
            "0.0582914, 0.0670694, 0.0859021, 0.1204627, 0.1902112, 0.3946047, 0.982139", \
            "0.093035, 0.104276, 0.130333, 0.182691, 0.274829, 0.446281, 0.983655", \
            "0.164358, 0.177769, 0.209616, 0.278632, 0.416114, 0.639708, 1.091381"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01310996, 0.01511311, 0.02002311, 0.03184807, 0.0616158, 0.1338141, 0.3219322", \
            "0.01672899, 0.01906369, 0.02401241, 0.03591786, 0.0657604, 0.1380072, 0.3261395", \
            "0.0203585, 0.0239822, 0.0315791, 0.0455451, 0.0754286, 0.1477236, 0.3358853", \
            "0.0217944, 0.0271656, 0.0386281, 0.0600038, 0.0972437, 0.1695712, 0.3577301", \
            "0.0163, 0.0241909, 0.0411107, 0.0732531, 0.1304255, 0.221985, 0.41014", \
            "-0.009146, 0.002342, 0.027098, 0.074329, 0.159549, 0.298975, 0.53233", \
            "-0.084696, -0.068422, -0.032876, 0.035764, 0.160655, 0.367645, 0.721294"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00793663, 0.0103629, 0.01658643, 0.03211267, 0.07178622, 0.1683926, 0.4202784", \
            "0.00992488, 0.01176035, 0.01709902, 0.03209717, 0.07178906, 0.1683882, 0.4202678", \
            "0.015853, 0.0183019, 0.0236215, 0.0354336, 0.0718837, 0.1683935, 0.4202502", \
            "0.0254926, 0.0290542, 0.0367037, 0.0512584, 0.0811317, 0.1687978, 0.4202647", \
            "0.0437916, 0.0488735, 0.0598109, 0.0809598, 0.1195602, 0.191856, 0.4208479", \
            "0.079243, 0.086542, 0.102186, 0.132146, 0.187679, 0.281588, 0.470811", \
            "0.15091, 0.161005, 0.183337, 0.226384, 0.304944, 0.439458, 0.677916"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.008482907, 0.008613569, 0.008827799, 0.009050773, 0.00920092, 0.009270264, 0.009297962", \
            "0.008302476, 0.008384354, 0.008558932, 0.008819975, 0.009063074, 0.009205282, 0.009268062", \
            "0.008352046, 0.008369138, 0.008431284, 0.008596748, 0.008859161, 0.009082693, 0.009211316", \
            "0.008857877, 0.008809603, 0.008734664, 0.008680003, 0.008752481, 0.008944765, 0.009126434", \
            "0.01049849, 0.0103577, 0.01010099, 0.009727348, 0.009319182, 0.009108195, 0.009120971", \
            "0.01491017, 0.01460299, 0.01403399, 0.01317146, 0.01200575, 0.01077284, 0.009871186", \
            "0.02595411, 0.02541187, 0.02430777, 0.02252884, 0.02009744, 0.01712506, 0.0138639"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.001121516, -0.001033338, -0.0009130318, -0.000812337, -0.0007545679, -0.0007287304, -0.0007175672", \
            "-0.001360632, -0.001261429, -0.001098322, -0.0009274813, -0.000811067, -0.0007541769, -0.0007285487", \
            "-0.001548206, -0.001475114, -0.001321853, -0.001105168, -0.0009130268, -0.000802861, -0.0007492788", \
            "-0.001385148, -0.001406434, -0.001381971, -0.001246133, -0.001035911, -0.0008722746, -0.0007805526", \
            "-0.00003375665, -0.0002473664, -0.0005931651, -0.0008960417, -0.0009587558, -0.000873216, -0.0007865861", \
            "0.004241455, 0.003792634, 0.002902659, 0.00156904, 0.0003224895, -0.000276921, -0.0005142261", \
            "0.0152209, 0.01451764, 0.0130038, 0.01028683, 0.006407947, 0.003049796, 0.001174677"\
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
