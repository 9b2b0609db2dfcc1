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
      value : 0.006763781;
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
      capacitance : 0.002964064;
      rise_capacitance : 0.002964117;
      fall_capacitance : 0.00296401;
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
            "0.02153774, 0.02574787, 0.03613046, 0.06103149, 0.1232715, 0.2738073, 0.6657845", \
            "0.02618759, 0.03022364, 0.04044844, 0.0654202, 0.1279047, 0.2786444, 0.6707301", \
            "0.0369873, 0.0418465, 0.0519888, 0.076553, 0.1390202, 0.289959, 0.682222", \
            "0.0525567, 0.0597785, 0.0750712, 0.1033537, 0.1649964, 0.3157192, 0.708058", \
            "0.0791452, 0.0891893, 0.1114112, 0.1542057, 0.2297757, 0.378923, 0.77046", \
            "0.129769, 0.142902, 0.172423, 0.232555, 0.345579, 0.529568, 0.91757", \
            "0.2316, 0.248984, 0.287961, 0.367324, 0.52422, 0.798277, 1.264422"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01841615, 0.02403764, 0.0385147, 0.07472107, 0.1672103, 0.3924124, 0.9794018", \
            "0.01859913, 0.02402815, 0.03851216, 0.07472114, 0.1671887, 0.3924037, 0.9794294", \
            "0.0253789, 0.0292669, 0.0409049, 0.0747245, 0.1672025, 0.392411, 0.9794494", \
            "0.0387798, 0.0445589, 0.0565858, 0.0834166, 0.1676134, 0.3923986, 0.9794568", \
            "0.0585711, 0.0673203, 0.0860842, 0.120493, 0.1899588, 0.3936412, 0.979402", \
            "0.09336, 0.104599, 0.130606, 0.182845, 0.274668, 0.445398, 0.981046", \
            "0.164737, 0.178141, 0.209967, 0.278903, 0.416133, 0.639191, 1.0889"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01306584, 0.01506768, 0.0199808, 0.03181963, 0.06161949, 0.1338995, 0.322206", \
            "0.01669621, 0.01902483, 0.02397325, 0.03588891, 0.0657628, 0.1380859, 0.3264082", \
            "0.0203572, 0.0239698, 0.031554, 0.045515, 0.0754294, 0.147804, 0.3361616", \
            "0.0218443, 0.027199, 0.0386358, 0.0599921, 0.0972373, 0.1696454, 0.3579928", \
            "0.0164236, 0.0242911, 0.0411758, 0.0732823, 0.1304411, 0.2220343, 0.410385", \
            "-0.008924, 0.002534, 0.027242, 0.07442, 0.159611, 0.299069, 0.532527", \
            "-0.084343, -0.0681, -0.032614, 0.035959, 0.160806, 0.367757, 0.721489"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00798801, 0.01042601, 0.0166752, 0.0322615, 0.07209656, 0.1690804, 0.4219664", \
            "0.00997128, 0.01181812, 0.01718581, 0.03224564, 0.07209406, 0.1690875, 0.4219519", \
            "0.0159014, 0.018355, 0.0236938, 0.0355722, 0.0721862, 0.1690797, 0.4219598", \
            "0.0255509, 0.0291094, 0.0367665, 0.0513652, 0.0814127, 0.1694866, 0.4219668", \
            "0.0438729, 0.0489494, 0.059883, 0.0810457, 0.1197565, 0.1925032, 0.4225597", \
            "0.079354, 0.086639, 0.102277, 0.132234, 0.187833, 0.282029, 0.472414", \
            "0.151037, 0.161119, 0.183437, 0.226479, 0.305062, 0.439748, 0.679052"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.008504264, 0.008633398, 0.008842757, 0.009057757, 0.009199732, 0.009260185, 0.009266824", \
            "0.008314849, 0.008397327, 0.008571622, 0.008828651, 0.009064425, 0.009195707, 0.009239444", \
            "0.008357255, 0.008375503, 0.008439222, 0.008604866, 0.008863553, 0.009075854, 0.009183959", \
            "0.008857103, 0.00880981, 0.008736608, 0.008684647, 0.008757197, 0.008942426, 0.009101417", \
            "0.01049145, 0.01035207, 0.01009723, 0.009725242, 0.009319993, 0.00910447, 0.009098113", \
            "0.01489516, 0.01459019, 0.01402409, 0.01316293, 0.01199574, 0.01076491, 0.009847248", \
            "0.02593158, 0.02539126, 0.02429036, 0.0225139, 0.02007904, 0.01710062, 0.01383295"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.001075998, -0.0009888998, -0.000868861, -0.0007669131, -0.000707752, -0.0006811461, -0.0006696921", \
            "-0.001311008, -0.001213221, -0.001051602, -0.0008809423, -0.0007636827, -0.0007061246, -0.0006801075", \
            "-0.001496733, -0.001424856, -0.001273304, -0.001057753, -0.0008654369, -0.000754678, -0.0007006999", \
            "-0.001332494, -0.001354561, -0.001331728, -0.001197719, -0.0009881709, -0.0008241762, -0.0007319845", \
            "0.00001825666, -0.0001950568, -0.0005410963, -0.0008456301, -0.0009102083, -0.0008251241, -0.0007381229", \
            "0.004290625, 0.003843018, 0.002954607, 0.001621633, 0.0003737583, -0.0002277411, -0.0004656311", \
            "0.01526613, 0.01456454, 0.01305343, 0.01033944, 0.006461855, 0.003102774, 0.001225198"\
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
