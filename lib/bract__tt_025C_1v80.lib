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
    cell_leakage_power : 0.266794;
    leakage_power () {
      when : "!A";
      value : 0.00676398;
    }
    leakage_power () {
      when : "A";
      value : 0.5268239;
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
      capacitance : 0.003064188;
      rise_capacitance : 0.003064223;
      fall_capacitance : 0.003064152;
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
            "0.02127167, 0.02552289, 0.03599371, 0.0610683, 0.1236842, 0.2750383, 0.6691966", \
            "0.02595375, 0.03001576, 0.04030975, 0.0654398, 0.1282964, 0.2798665, 0.6741402", \
            "0.0367228, 0.0416362, 0.0518528, 0.0765532, 0.139377, 0.2911746, 0.685618", \
            "0.0521885, 0.0594806, 0.0748974, 0.1033447, 0.1653241, 0.3168816, 0.71139", \
            "0.0786855, 0.088805, 0.1111724, 0.1541896, 0.2300765, 0.38004, 0.77374", \
            "0.129247, 0.142471, 0.17216, 0.232554, 0.345997, 0.530604, 0.920745", \
            "0.231077, 0.248577, 0.287764, 0.367434, 0.524849, 0.799705, 1.267286"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01815792, 0.02381247, 0.03836739, 0.0747636, 0.1677608, 0.394196, 0.9845457", \
            "0.01834913, 0.02378796, 0.03835981, 0.07475423, 0.1677651, 0.3941656, 0.9844943", \
            "0.0251976, 0.0290801, 0.0407604, 0.0747634, 0.1677469, 0.3941154, 0.9844673", \
            "0.0384398, 0.0442974, 0.0564702, 0.0834377, 0.1681362, 0.3942001, 0.984406", \
            "0.0580183, 0.0668543, 0.0857922, 0.120473, 0.1903975, 0.3953759, 0.984371", \
            "0.092643, 0.103943, 0.130127, 0.182678, 0.275028, 0.446908, 0.986007", \
            "0.163827, 0.177302, 0.209268, 0.278526, 0.416403, 0.640402, 1.093095"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01309933, 0.01510674, 0.02001882, 0.03183458, 0.06155789, 0.1336571, 0.3214819", \
            "0.01670117, 0.01904931, 0.02400303, 0.03589928, 0.0657012, 0.1378424, 0.3256879", \
            "0.0202658, 0.0239112, 0.0315336, 0.0455206, 0.0753669, 0.1475586, 0.335427", \
            "0.0216137, 0.0270111, 0.0385109, 0.0599168, 0.0971687, 0.1694066, 0.3572699", \
            "0.015981, 0.0239097, 0.0408852, 0.0730679, 0.1302566, 0.2217859, 0.409683", \
            "-0.009685, 0.001858, 0.02669, 0.07399, 0.159247, 0.298629, 0.531831", \
            "-0.085603, -0.069251, -0.033591, 0.035162, 0.160109, 0.367039, 0.720369"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00782649, 0.01025295, 0.01647392, 0.03199614, 0.07165593, 0.1682152, 0.4200009", \
            "0.00982871, 0.01165536, 0.0169867, 0.03198138, 0.07165596, 0.1682274, 0.4199943", \
            "0.0157187, 0.0181811, 0.0235197, 0.0353243, 0.0717488, 0.1682188, 0.4199819", \
            "0.0253035, 0.0288825, 0.0365558, 0.0511403, 0.0810158, 0.1686291, 0.4200099", \
            "0.043524, 0.0486311, 0.0596006, 0.0807772, 0.1194168, 0.19174, 0.4206086", \
            "0.078857, 0.086191, 0.101888, 0.131885, 0.187438, 0.281397, 0.470665", \
            "0.15036, 0.160489, 0.182887, 0.225995, 0.304569, 0.439083, 0.6776"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00848854, 0.008623181, 0.008843567, 0.009071868, 0.009223978, 0.009294852, 0.009321361", \
            "0.00830913, 0.008392839, 0.00857155, 0.008837885, 0.009084602, 0.009228394, 0.009292721", \
            "0.008360612, 0.008378207, 0.008441994, 0.008611166, 0.008878331, 0.009104833, 0.009236335", \
            "0.008867831, 0.008819361, 0.008744582, 0.008691415, 0.008767961, 0.008966473, 0.009149654", \
            "0.01050973, 0.01036787, 0.01011023, 0.009736222, 0.009330018, 0.009124647, 0.00914059", \
            "0.01492247, 0.01461302, 0.01404141, 0.01317695, 0.0120108, 0.01078147, 0.009886485", \
            "0.02596288, 0.02541767, 0.02430867, 0.02252568, 0.02009389, 0.01712029, 0.01386336"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.001208159, -0.001115691, -0.0009896292, -0.0008844684, -0.000824434, -0.0007976784, -0.0007861598", \
            "-0.001450763, -0.001348047, -0.001178958, -0.001001949, -0.00088163, -0.0008230081, -0.0007965876", \
            "-0.001640384, -0.001565232, -0.001407421, -0.001184044, -0.0009860358, -0.000872655, -0.0008175362", \
            "-0.001475811, -0.001497174, -0.001471138, -0.001330385, -0.001113226, -0.0009443895, -0.0008497663", \
            "-0.0001188487, -0.000333884, -0.0006814176, -0.0009840437, -0.001041801, -0.0009496484, -0.0008580462", \
            "0.004161416, 0.003710874, 0.00281853, 0.001482588, 0.0002357535, -0.000358823, -0.0005895216", \
            "0.01514003, 0.01443521, 0.01291941, 0.01020146, 0.006322745, 0.00296471, 0.001094536"\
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
