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
    cell_leakage_power : 1.430924;
    leakage_power () {
      when : "!A";
      value : 0.02956874;
    }
    leakage_power () {
      when : "A";
      value : 2.832279;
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
      capacitance : 0.003255626;
      rise_capacitance : 0.003255778;
      fall_capacitance : 0.003255474;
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
            "0.03355403, 0.03965728, 0.05465907, 0.0905976, 0.1805105, 0.3981712, 0.964987", \
            "0.0403054, 0.046224, 0.0611201, 0.0972597, 0.1875523, 0.4054678, 0.972334", \
            "0.0564602, 0.0634224, 0.0780203, 0.1138008, 0.2042345, 0.4224494, 0.98957", \
            "0.0788182, 0.0897831, 0.1127698, 0.1545879, 0.2442423, 0.4624173, 1.029843", \
            "0.108523, 0.124818, 0.159936, 0.225417, 0.337398, 0.55424, 1.121116", \
            "0.153221, 0.175674, 0.225558, 0.323394, 0.497882, 0.770194, 1.334039", \
            "0.229736, 0.260169, 0.328274, 0.465467, 0.725698, 1.153809, 1.848867"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02841667, 0.03643325, 0.05710783, 0.1088051, 0.2409294, 0.5625769, 1.401227", \
            "0.0283954, 0.0364131, 0.0570972, 0.1087961, 0.2409245, 0.5625315, 1.400964", \
            "0.0377072, 0.0432858, 0.0600063, 0.108816, 0.2409184, 0.5625718, 1.400996", \
            "0.0604624, 0.0683711, 0.0847962, 0.1219378, 0.2414505, 0.5626125, 1.401141", \
            "0.093564, 0.106093, 0.132162, 0.179141, 0.274694, 0.564185, 1.401152", \
            "0.146321, 0.164793, 0.205087, 0.280132, 0.405745, 0.640325, 1.40274", \
            "0.245574, 0.270245, 0.326341, 0.43923, 0.641623, 0.950165, 1.568779"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02175387, 0.02484679, 0.03240012, 0.05051695, 0.0960069, 0.2062818, 0.4935522", \
            "0.0284527, 0.0315374, 0.0391684, 0.0574642, 0.1031201, 0.2134835, 0.5007903", \
            "0.038392, 0.0434489, 0.0540988, 0.0738745, 0.1196966, 0.2301978, 0.5175771", \
            "0.0506491, 0.058369, 0.0748323, 0.1054154, 0.1585682, 0.2691216, 0.556571", \
            "0.063636, 0.075234, 0.100005, 0.146517, 0.228025, 0.357567, 0.644784", \
            "0.071923, 0.089377, 0.126705, 0.196917, 0.320914, 0.519186, 0.849277", \
            "0.05884, 0.084936, 0.14121, 0.24781, 0.436831, 0.74132, 1.24804"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01311276, 0.01686679, 0.02653029, 0.05072902, 0.1125952, 0.263295, 0.6561843", \
            "0.0147525, 0.0178659, 0.026667, 0.0507287, 0.1126038, 0.2632856, 0.6561558", \
            "0.0233499, 0.0267962, 0.03416, 0.0536, 0.1126039, 0.2632511, 0.656152", \
            "0.0380606, 0.0430852, 0.0539239, 0.0749024, 0.1222738, 0.2632934, 0.6561538", \
            "0.064175, 0.071454, 0.087091, 0.117081, 0.172197, 0.286808, 0.656171", \
            "0.113535, 0.1243, 0.147144, 0.190367, 0.269272, 0.402813, 0.704677", \
            "0.211888, 0.228205, 0.262902, 0.327482, 0.442336, 0.635115, 0.97682"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.007379186, 0.007482296, 0.007641624, 0.007796731, 0.007897098, 0.007946168, 0.007973803", \
            "0.007203439, 0.007280778, 0.007432641, 0.007635665, 0.007807823, 0.007905421, 0.007956367", \
            "0.00715779, 0.007189549, 0.007272208, 0.007439435, 0.007656841, 0.007821877, 0.007919687", \
            "0.007375149, 0.007360518, 0.00734824, 0.007377365, 0.007511957, 0.007701442, 0.007856451", \
            "0.008175313, 0.008104226, 0.007975763, 0.007804671, 0.007663745, 0.007675489, 0.007798084", \
            "0.01041395, 0.01025137, 0.009943299, 0.009470316, 0.00886496, 0.008310517, 0.008018848", \
            "0.01635008, 0.01603533, 0.01540908, 0.01440332, 0.01299956, 0.01136558, 0.009750068"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0009349489, -0.0008482719, -0.0007267704, -0.0006230229, -0.0005632185, -0.0005363495, -0.0005248091", \
            "-0.001171013, -0.001073441, -0.0009099053, -0.0007350529, -0.0006148882, -0.0005562697, -0.0005300471", \
            "-0.001380572, -0.001304414, -0.001147195, -0.0009227232, -0.0007211776, -0.0006052519, -0.0005491771", \
            "-0.00136886, -0.001351828, -0.001284067, -0.00111545, -0.000876529, -0.0006910709, -0.0005868641", \
            "-0.0007553477, -0.0008342271, -0.0009478301, -0.001013996, -0.0009326182, -0.0007626303, -0.0006254325", \
            "0.001363238, 0.001146141, 0.000736032, 0.0001743845, -0.0003107536, -0.0005087068, -0.0005229567", \
            "0.00725116, 0.006859392, 0.006043356, 0.004663594, 0.0028688, 0.001362561, 0.0004412416"\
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
