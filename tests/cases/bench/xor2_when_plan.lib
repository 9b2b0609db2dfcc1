/* A test Liberty of the independent bench's coverage check (tests/cases/bench/
   indep_sample_xor_cases.txt): tests/cases/bench/xor2_plan.lib with each input's timing ()
   and internal_power () group written twice, one per sense, `when` its side vector, as
   char/liberty.py writes a non-unate input (A: when !B positive_unate, when B
   negative_unate; B: when !A, when A). Its numbers are NAND2_X1's: it is read for its arcs
   and tables only, never simulated. */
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

  cell ("XOR2_X1") {
    area : 4.7952;
    cell_leakage_power : 0.2634457;
    leakage_power () {
      when : "!A&!B";
      value : 0.0003329774;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.003524025;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.002762234;
    }
    leakage_power () {
      when : "A&B";
      value : 1.047163;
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
      capacitance : 0.002834012;
      rise_capacitance : 0.002833998;
      fall_capacitance : 0.002834025;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002810984;
      rise_capacitance : 0.002825915;
      fall_capacitance : 0.002796054;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(A ^ B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.12;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "!B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02242393, 0.02673412, 0.03724295, 0.06221938, 0.1245144, 0.2752026, 0.6675394", \
            "0.02688567, 0.03103467, 0.04146094, 0.066623, 0.1292211, 0.2800981, 0.6724784", \
            "0.0375262, 0.0424294, 0.0526945, 0.0775735, 0.1403142, 0.2914687, 0.684069", \
            "0.0527521, 0.0600379, 0.0754611, 0.1039422, 0.1660389, 0.3171384, 0.709917", \
            "0.0781044, 0.0883357, 0.1108575, 0.1540694, 0.2301512, 0.379964, 0.772205", \
            "0.124727, 0.138442, 0.168905, 0.230084, 0.344265, 0.529428, 0.918674", \
            "0.215013, 0.233671, 0.275026, 0.357583, 0.517505, 0.794352, 1.263296"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01866584, 0.0243104, 0.03883824, 0.07515303, 0.167943, 0.393847, 0.9828389", \
            "0.018748, 0.02431426, 0.03883783, 0.07515346, 0.1679402, 0.3938609, 0.9828904", \
            "0.0253506, 0.0292406, 0.0409676, 0.0751576, 0.1679512, 0.3938589, 0.9829603", \
            "0.0392614, 0.0449261, 0.0567318, 0.0835632, 0.1682554, 0.3938547, 0.9829055", \
            "0.0604212, 0.0689659, 0.087358, 0.1213196, 0.1905744, 0.3950662, 0.982786", \
            "0.098383, 0.109508, 0.135011, 0.186219, 0.276908, 0.447124, 0.984395", \
            "0.175237, 0.189091, 0.221358, 0.289533, 0.424125, 0.64464, 1.093362"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01807255, 0.02115139, 0.0287476, 0.0471069, 0.0933624, 0.2055834, 0.497963", \
            "0.02150422, 0.02456677, 0.03223495, 0.0507508, 0.0971424, 0.2094311, 0.5018605", \
            "0.0268409, 0.0312471, 0.0406514, 0.0594694, 0.1060046, 0.2184161, 0.5108883", \
            "0.0305132, 0.0369684, 0.0508939, 0.0772395, 0.1261807, 0.2386267, 0.531149", \
            "0.0290541, 0.0382855, 0.0583737, 0.0973193, 0.1678523, 0.2875257, 0.5798", \
            "0.011691, 0.024866, 0.05355, 0.109238, 0.212326, 0.384517, 0.693519", \
            "-0.047293, -0.028796, 0.011806, 0.091082, 0.238072, 0.488526, 0.925966"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01377939, 0.01767835, 0.02767483, 0.05259462, 0.1162106, 0.2710851, 0.6748399", \
            "0.01440615, 0.0179161, 0.02760001, 0.05258912, 0.1162117, 0.2710821, 0.6747694", \
            "0.0204412, 0.0241055, 0.0317164, 0.053541, 0.116193, 0.271039, 0.6748351", \
            "0.0303919, 0.0351329, 0.0455643, 0.0664169, 0.1198533, 0.2710853, 0.6748393", \
            "0.0497999, 0.0561591, 0.0702041, 0.0982825, 0.1527331, 0.2810555, 0.6748531", \
            "0.087607, 0.096427, 0.11557, 0.153261, 0.226381, 0.358051, 0.695082", \
            "0.163316, 0.175467, 0.202277, 0.25447, 0.35271, 0.529417, 0.865946"\
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02242393, 0.02673412, 0.03724295, 0.06221938, 0.1245144, 0.2752026, 0.6675394", \
            "0.02688567, 0.03103467, 0.04146094, 0.066623, 0.1292211, 0.2800981, 0.6724784", \
            "0.0375262, 0.0424294, 0.0526945, 0.0775735, 0.1403142, 0.2914687, 0.684069", \
            "0.0527521, 0.0600379, 0.0754611, 0.1039422, 0.1660389, 0.3171384, 0.709917", \
            "0.0781044, 0.0883357, 0.1108575, 0.1540694, 0.2301512, 0.379964, 0.772205", \
            "0.124727, 0.138442, 0.168905, 0.230084, 0.344265, 0.529428, 0.918674", \
            "0.215013, 0.233671, 0.275026, 0.357583, 0.517505, 0.794352, 1.263296"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01866584, 0.0243104, 0.03883824, 0.07515303, 0.167943, 0.393847, 0.9828389", \
            "0.018748, 0.02431426, 0.03883783, 0.07515346, 0.1679402, 0.3938609, 0.9828904", \
            "0.0253506, 0.0292406, 0.0409676, 0.0751576, 0.1679512, 0.3938589, 0.9829603", \
            "0.0392614, 0.0449261, 0.0567318, 0.0835632, 0.1682554, 0.3938547, 0.9829055", \
            "0.0604212, 0.0689659, 0.087358, 0.1213196, 0.1905744, 0.3950662, 0.982786", \
            "0.098383, 0.109508, 0.135011, 0.186219, 0.276908, 0.447124, 0.984395", \
            "0.175237, 0.189091, 0.221358, 0.289533, 0.424125, 0.64464, 1.093362"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01807255, 0.02115139, 0.0287476, 0.0471069, 0.0933624, 0.2055834, 0.497963", \
            "0.02150422, 0.02456677, 0.03223495, 0.0507508, 0.0971424, 0.2094311, 0.5018605", \
            "0.0268409, 0.0312471, 0.0406514, 0.0594694, 0.1060046, 0.2184161, 0.5108883", \
            "0.0305132, 0.0369684, 0.0508939, 0.0772395, 0.1261807, 0.2386267, 0.531149", \
            "0.0290541, 0.0382855, 0.0583737, 0.0973193, 0.1678523, 0.2875257, 0.5798", \
            "0.011691, 0.024866, 0.05355, 0.109238, 0.212326, 0.384517, 0.693519", \
            "-0.047293, -0.028796, 0.011806, 0.091082, 0.238072, 0.488526, 0.925966"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01377939, 0.01767835, 0.02767483, 0.05259462, 0.1162106, 0.2710851, 0.6748399", \
            "0.01440615, 0.0179161, 0.02760001, 0.05258912, 0.1162117, 0.2710821, 0.6747694", \
            "0.0204412, 0.0241055, 0.0317164, 0.053541, 0.116193, 0.271039, 0.6748351", \
            "0.0303919, 0.0351329, 0.0455643, 0.0664169, 0.1198533, 0.2710853, 0.6748393", \
            "0.0497999, 0.0561591, 0.0702041, 0.0982825, 0.1527331, 0.2810555, 0.6748531", \
            "0.087607, 0.096427, 0.11557, 0.153261, 0.226381, 0.358051, 0.695082", \
            "0.163316, 0.175467, 0.202277, 0.25447, 0.35271, 0.529417, 0.865946"\
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "!A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02931412, 0.03341669, 0.04361342, 0.0683325, 0.1305078, 0.2811474, 0.6734455", \
            "0.03373065, 0.03783031, 0.0480799, 0.0729381, 0.1352722, 0.2860137, 0.678366", \
            "0.0454675, 0.049385, 0.0594267, 0.084188, 0.1466023, 0.297473, 0.6898999", \
            "0.0655432, 0.0714564, 0.084647, 0.1107325, 0.1726662, 0.3234144, 0.715872", \
            "0.0975981, 0.1061493, 0.1256702, 0.1649143, 0.2371958, 0.386606, 0.778417", \
            "0.153735, 0.165121, 0.191688, 0.247693, 0.356076, 0.536718, 0.925302", \
            "0.26208, 0.277204, 0.312315, 0.386674, 0.537997, 0.807124, 1.270625"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02610018, 0.03168173, 0.0461045, 0.08233844, 0.1751445, 0.4011922, 0.9902962", \
            "0.02600935, 0.03163539, 0.04609446, 0.08233768, 0.1751547, 0.4012082, 0.9903377", \
            "0.0296827, 0.034307, 0.0471064, 0.0823245, 0.1751562, 0.4012047, 0.9903664", \
            "0.0444337, 0.049514, 0.0602796, 0.0890167, 0.1752939, 0.4011945, 0.9903373", \
            "0.0677158, 0.075579, 0.0926714, 0.125225, 0.1957856, 0.4021519, 0.99032", \
            "0.104412, 0.115696, 0.141099, 0.191289, 0.280605, 0.45244, 0.991676", \
            "0.172171, 0.187224, 0.221311, 0.291701, 0.427218, 0.647579, 1.098933"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02233512, 0.0253787, 0.03290044, 0.05118401, 0.0973927, 0.2095831, 0.5019492", \
            "0.02525521, 0.02837284, 0.03603327, 0.0544788, 0.1008062, 0.2130619, 0.5054651", \
            "0.0299247, 0.0337591, 0.0424711, 0.0613547, 0.1079197, 0.2203236, 0.5127984", \
            "0.0337562, 0.0391873, 0.0510813, 0.0746747, 0.1234533, 0.236215, 0.5288835", \
            "0.031601, 0.0396891, 0.0572878, 0.0913548, 0.154685, 0.2737968, 0.567145", \
            "0.011213, 0.023228, 0.049332, 0.09949, 0.191045, 0.346493, 0.654782", \
            "-0.053685, -0.036638, 0.000927, 0.074028, 0.207642, 0.431117, 0.828327"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01389452, 0.01774901, 0.02769656, 0.0525968, 0.1162131, 0.2710638, 0.6748417", \
            "0.01410159, 0.0178613, 0.0277287, 0.05259819, 0.1162167, 0.2710669, 0.6748335", \
            "0.0181759, 0.021529, 0.0299886, 0.0532369, 0.1162155, 0.2710838, 0.6747824", \
            "0.0272043, 0.0310587, 0.040227, 0.061385, 0.1186475, 0.2710935, 0.6748554", \
            "0.0456756, 0.050461, 0.0617152, 0.0861574, 0.1405849, 0.2777691, 0.6748327", \
            "0.082771, 0.088704, 0.102854, 0.133331, 0.197584, 0.330027, 0.688628", \
            "0.153272, 0.161247, 0.180495, 0.221411, 0.303602, 0.46142, 0.804387"\
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02931412, 0.03341669, 0.04361342, 0.0683325, 0.1305078, 0.2811474, 0.6734455", \
            "0.03373065, 0.03783031, 0.0480799, 0.0729381, 0.1352722, 0.2860137, 0.678366", \
            "0.0454675, 0.049385, 0.0594267, 0.084188, 0.1466023, 0.297473, 0.6898999", \
            "0.0655432, 0.0714564, 0.084647, 0.1107325, 0.1726662, 0.3234144, 0.715872", \
            "0.0975981, 0.1061493, 0.1256702, 0.1649143, 0.2371958, 0.386606, 0.778417", \
            "0.153735, 0.165121, 0.191688, 0.247693, 0.356076, 0.536718, 0.925302", \
            "0.26208, 0.277204, 0.312315, 0.386674, 0.537997, 0.807124, 1.270625"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02610018, 0.03168173, 0.0461045, 0.08233844, 0.1751445, 0.4011922, 0.9902962", \
            "0.02600935, 0.03163539, 0.04609446, 0.08233768, 0.1751547, 0.4012082, 0.9903377", \
            "0.0296827, 0.034307, 0.0471064, 0.0823245, 0.1751562, 0.4012047, 0.9903664", \
            "0.0444337, 0.049514, 0.0602796, 0.0890167, 0.1752939, 0.4011945, 0.9903373", \
            "0.0677158, 0.075579, 0.0926714, 0.125225, 0.1957856, 0.4021519, 0.99032", \
            "0.104412, 0.115696, 0.141099, 0.191289, 0.280605, 0.45244, 0.991676", \
            "0.172171, 0.187224, 0.221311, 0.291701, 0.427218, 0.647579, 1.098933"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02233512, 0.0253787, 0.03290044, 0.05118401, 0.0973927, 0.2095831, 0.5019492", \
            "0.02525521, 0.02837284, 0.03603327, 0.0544788, 0.1008062, 0.2130619, 0.5054651", \
            "0.0299247, 0.0337591, 0.0424711, 0.0613547, 0.1079197, 0.2203236, 0.5127984", \
            "0.0337562, 0.0391873, 0.0510813, 0.0746747, 0.1234533, 0.236215, 0.5288835", \
            "0.031601, 0.0396891, 0.0572878, 0.0913548, 0.154685, 0.2737968, 0.567145", \
            "0.011213, 0.023228, 0.049332, 0.09949, 0.191045, 0.346493, 0.654782", \
            "-0.053685, -0.036638, 0.000927, 0.074028, 0.207642, 0.431117, 0.828327"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01389452, 0.01774901, 0.02769656, 0.0525968, 0.1162131, 0.2710638, 0.6748417", \
            "0.01410159, 0.0178613, 0.0277287, 0.05259819, 0.1162167, 0.2710669, 0.6748335", \
            "0.0181759, 0.021529, 0.0299886, 0.0532369, 0.1162155, 0.2710838, 0.6747824", \
            "0.0272043, 0.0310587, 0.040227, 0.061385, 0.1186475, 0.2710935, 0.6748554", \
            "0.0456756, 0.050461, 0.0617152, 0.0861574, 0.1405849, 0.2777691, 0.6748327", \
            "0.082771, 0.088704, 0.102854, 0.133331, 0.197584, 0.330027, 0.688628", \
            "0.153272, 0.161247, 0.180495, 0.221411, 0.303602, 0.46142, 0.804387"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.008338297, 0.008501831, 0.008749438, 0.008978954, 0.009120077, 0.009186186, 0.009215416", \
            "0.008082318, 0.008205616, 0.008446938, 0.008759909, 0.00901256, 0.009148167, 0.009212496", \
            "0.008030143, 0.008077895, 0.008209217, 0.008476409, 0.008808746, 0.009045224, 0.009173526", \
            "0.008433819, 0.008401372, 0.008367944, 0.008410523, 0.008621181, 0.008896468, 0.009098803", \
            "0.009917446, 0.009786643, 0.009551177, 0.009231065, 0.00896415, 0.008935799, 0.009064299", \
            "0.01400338, 0.01371307, 0.01316491, 0.01232958, 0.0112409, 0.01022827, 0.009611276", \
            "0.02425489, 0.02375667, 0.02272102, 0.02099885, 0.0186004, 0.01575775, 0.01291582"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0004950538, -0.0004099678, -0.0002919021, -0.000191184, -0.0001326278, -0.0001063924, -0.00009525606", \
            "-0.0007505669, -0.0006502648, -0.0004846893, -0.000310087, -0.0001905385, -0.0001320907, -0.0001059427", \
            "-0.000967708, -0.0008890515, -0.0007277279, -0.0005006641, -0.0002991099, -0.0001834324, -0.0001272782", \
            "-0.0009008381, -0.0008966554, -0.0008397523, -0.0006764276, -0.0004431555, -0.0002636294, -0.0001627362", \
            "0.0001823232, -0.000002114273, -0.0002674349, -0.0004520725, -0.0004382953, -0.0003066884, -0.0001894892", \
            "0.003982169, 0.003535261, 0.002672939, 0.001491566, 0.0005582038, 0.000137669, -0.000001841457", \
            "0.01402709, 0.01330133, 0.01175197, 0.009035985, 0.005471667, 0.002840718, 0.001368874"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.008338297, 0.008501831, 0.008749438, 0.008978954, 0.009120077, 0.009186186, 0.009215416", \
            "0.008082318, 0.008205616, 0.008446938, 0.008759909, 0.00901256, 0.009148167, 0.009212496", \
            "0.008030143, 0.008077895, 0.008209217, 0.008476409, 0.008808746, 0.009045224, 0.009173526", \
            "0.008433819, 0.008401372, 0.008367944, 0.008410523, 0.008621181, 0.008896468, 0.009098803", \
            "0.009917446, 0.009786643, 0.009551177, 0.009231065, 0.00896415, 0.008935799, 0.009064299", \
            "0.01400338, 0.01371307, 0.01316491, 0.01232958, 0.0112409, 0.01022827, 0.009611276", \
            "0.02425489, 0.02375667, 0.02272102, 0.02099885, 0.0186004, 0.01575775, 0.01291582"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0004950538, -0.0004099678, -0.0002919021, -0.000191184, -0.0001326278, -0.0001063924, -0.00009525606", \
            "-0.0007505669, -0.0006502648, -0.0004846893, -0.000310087, -0.0001905385, -0.0001320907, -0.0001059427", \
            "-0.000967708, -0.0008890515, -0.0007277279, -0.0005006641, -0.0002991099, -0.0001834324, -0.0001272782", \
            "-0.0009008381, -0.0008966554, -0.0008397523, -0.0006764276, -0.0004431555, -0.0002636294, -0.0001627362", \
            "0.0001823232, -0.000002114273, -0.0002674349, -0.0004520725, -0.0004382953, -0.0003066884, -0.0001894892", \
            "0.003982169, 0.003535261, 0.002672939, 0.001491566, 0.0005582038, 0.000137669, -0.000001841457", \
            "0.01402709, 0.01330133, 0.01175197, 0.009035985, 0.005471667, 0.002840718, 0.001368874"\
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01137513, 0.01143905, 0.01154396, 0.01166305, 0.01176258, 0.01183542, 0.01189472", \
            "0.01115083, 0.01121685, 0.0113416, 0.01151372, 0.01167276, 0.01178232, 0.0118603", \
            "0.01107664, 0.01110835, 0.01118896, 0.01134395, 0.01154991, 0.01171277, 0.01182421", \
            "0.01143195, 0.01140837, 0.01137731, 0.01138197, 0.01148411, 0.01164904, 0.01178819", \
            "0.0128677, 0.01276886, 0.01257054, 0.01226738, 0.01196057, 0.0118226, 0.01184116", \
            "0.01688293, 0.0166798, 0.01624519, 0.01547781, 0.01437869, 0.01328535, 0.01253106", \
            "0.02692752, 0.02660124, 0.02586409, 0.02443515, 0.02209175, 0.01911538, 0.0160714"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.000443487, -0.0003755458, -0.0002859219, -0.0002117649, -0.0001687454, -0.000149303, -0.000141109", \
            "-0.0007011666, -0.0006062523, -0.0004588201, -0.0003132246, -0.0002173235, -0.0001710035, -0.0001503676", \
            "-0.0009706272, -0.0008830085, -0.0007164366, -0.000499347, -0.0003181613, -0.000217826, -0.0001699877", \
            "-0.001065219, -0.001024345, -0.0009184012, -0.000717695, -0.0004748413, -0.0003009438, -0.0002062695", \
            "-0.0003762773, -0.0004818191, -0.0006234696, -0.0006758936, -0.0005595967, -0.0003804361, -0.0002466895", \
            "0.002902245, 0.002543516, 0.001848454, 0.0008863233, 0.0001538651, -0.00009082022, -0.0001260405", \
            "0.01239899, 0.01174599, 0.01034504, 0.00788167, 0.004597956, 0.002169139, 0.0009834533"\
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01137513, 0.01143905, 0.01154396, 0.01166305, 0.01176258, 0.01183542, 0.01189472", \
            "0.01115083, 0.01121685, 0.0113416, 0.01151372, 0.01167276, 0.01178232, 0.0118603", \
            "0.01107664, 0.01110835, 0.01118896, 0.01134395, 0.01154991, 0.01171277, 0.01182421", \
            "0.01143195, 0.01140837, 0.01137731, 0.01138197, 0.01148411, 0.01164904, 0.01178819", \
            "0.0128677, 0.01276886, 0.01257054, 0.01226738, 0.01196057, 0.0118226, 0.01184116", \
            "0.01688293, 0.0166798, 0.01624519, 0.01547781, 0.01437869, 0.01328535, 0.01253106", \
            "0.02692752, 0.02660124, 0.02586409, 0.02443515, 0.02209175, 0.01911538, 0.0160714"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.000443487, -0.0003755458, -0.0002859219, -0.0002117649, -0.0001687454, -0.000149303, -0.000141109", \
            "-0.0007011666, -0.0006062523, -0.0004588201, -0.0003132246, -0.0002173235, -0.0001710035, -0.0001503676", \
            "-0.0009706272, -0.0008830085, -0.0007164366, -0.000499347, -0.0003181613, -0.000217826, -0.0001699877", \
            "-0.001065219, -0.001024345, -0.0009184012, -0.000717695, -0.0004748413, -0.0003009438, -0.0002062695", \
            "-0.0003762773, -0.0004818191, -0.0006234696, -0.0006758936, -0.0005595967, -0.0003804361, -0.0002466895", \
            "0.002902245, 0.002543516, 0.001848454, 0.0008863233, 0.0001538651, -0.00009082022, -0.0001260405", \
            "0.01239899, 0.01174599, 0.01034504, 0.00788167, 0.004597956, 0.002169139, 0.0009834533"\
          );
        }
      }
    }
  }
}
