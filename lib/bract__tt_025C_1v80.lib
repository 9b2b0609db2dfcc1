/* Bract standard cells, corner tt_025C_1v80: sky130 'tt' models, 25.0 C, VPWR = VPB = 1.8 V.
   Written by char/liberty.py from ngspice characterization (char/characterize.py)
   of the extracted cell netlists (R+C).  Do not edit: make liberty.
   Delay: input 50.0% to output 50.0% of VPWR.
   Transition: 20.0%-80.0% of VPWR, slew_derate 1.0; inputs are linear ramps.
   index_1 input transition (ns): 0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5
   index_2 output load (pF): 0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12
   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is
   within 0.1% of VPWR of its DC level, less leakage; the rising edge
   also less C_load * VPWR * dV (switching energy, which STA adds as 1/2 C V^2 per edge).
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
      capacitance : 0.00301858;
      rise_capacitance : 0.002972972;
      fall_capacitance : 0.003064189;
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
            "0.0212715, 0.02552551, 0.03599973, 0.06106934, 0.1236857, 0.2750865, 0.6692507", \
            "0.02595475, 0.03001519, 0.04030895, 0.0654435, 0.1282922, 0.2798864, 0.6741804", \
            "0.0367224, 0.0416358, 0.0518536, 0.0765537, 0.1394096, 0.2911729, 0.6854996", \
            "0.0521866, 0.0594798, 0.0748964, 0.1033444, 0.1653371, 0.316885, 0.711337", \
            "0.0786838, 0.0888036, 0.1111538, 0.15418, 0.2300743, 0.380036, 0.773684", \
            "0.129243, 0.14247, 0.172161, 0.23253, 0.345986, 0.530594, 0.920749", \
            "0.231064, 0.248564, 0.287756, 0.367414, 0.524847, 0.7997, 1.267285"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01815915, 0.02381405, 0.03836942, 0.07477557, 0.1677246, 0.3942348, 0.9846452", \
            "0.01835221, 0.02379074, 0.03835604, 0.07477364, 0.1677314, 0.3942232, 0.9845567", \
            "0.0251975, 0.0290846, 0.0407671, 0.0747705, 0.1677804, 0.3942322, 0.9842606", \
            "0.0384356, 0.044298, 0.0564684, 0.083447, 0.1681755, 0.3941516, 0.9843576", \
            "0.0580114, 0.0668555, 0.0857937, 0.1204709, 0.1903732, 0.3953252, 0.984207", \
            "0.092628, 0.103937, 0.130106, 0.182653, 0.275014, 0.447046, 0.985721", \
            "0.163825, 0.177282, 0.209225, 0.278495, 0.416359, 0.640427, 1.093392"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.0130997, 0.01510725, 0.02001985, 0.03183492, 0.06155752, 0.133647, 0.321483", \
            "0.01670094, 0.01904912, 0.02400343, 0.03590143, 0.0657023, 0.1378469, 0.325669", \
            "0.0202651, 0.0239077, 0.0315339, 0.0455208, 0.0753685, 0.1475668, 0.3354502", \
            "0.0216123, 0.0270122, 0.0385073, 0.0599161, 0.0971678, 0.169406, 0.3572733", \
            "0.0159822, 0.0239094, 0.0408732, 0.0730648, 0.1302627, 0.2217798, 0.409704", \
            "-0.009692, 0.001855, 0.02669, 0.07397, 0.159242, 0.298567, 0.531831", \
            "-0.085614, -0.069263, -0.033609, 0.03514, 0.160103, 0.367033, 0.720468"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00782703, 0.01025118, 0.01647292, 0.03199238, 0.07164739, 0.168194, 0.4199635", \
            "0.00982813, 0.01165632, 0.01698684, 0.03197796, 0.07164922, 0.1682052, 0.4199562", \
            "0.0157172, 0.0181818, 0.023518, 0.0353254, 0.071746, 0.1682144, 0.4199217", \
            "0.0253001, 0.0288783, 0.0365546, 0.0511383, 0.0810149, 0.1686223, 0.4199493", \
            "0.0435218, 0.0486279, 0.0595949, 0.0807778, 0.1194094, 0.1917352, 0.4205928", \
            "0.078851, 0.086182, 0.10188, 0.131875, 0.187427, 0.281394, 0.470635", \
            "0.150357, 0.160479, 0.182865, 0.225969, 0.304574, 0.439012, 0.67761"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.008489298, 0.008624175, 0.008845187, 0.009074856, 0.009230692, 0.009307074, 0.009341701", \
            "0.008310016, 0.008394031, 0.008573278, 0.008841161, 0.00909173, 0.009240112, 0.009313421", \
            "0.0083611, 0.008379229, 0.008444154, 0.008614424, 0.008885585, 0.009117523, 0.009256495", \
            "0.008867656, 0.008819078, 0.008745158, 0.008695681, 0.008775017, 0.008978065, 0.009171074", \
            "0.01050951, 0.01036774, 0.01010978, 0.009735826, 0.009339, 0.009136959, 0.00916309", \
            "0.01492231, 0.01461289, 0.01404046, 0.0131756, 0.01200807, 0.01079849, 0.009910965", \
            "0.02596333, 0.02541772, 0.02430793, 0.02252409, 0.0200864, 0.01711584, 0.01390206"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.001208062, -0.001115578, -0.0009894635, -0.0008842179, -0.0008241166, -0.0007972831, -0.0007857492", \
            "-0.00145068, -0.00134787, -0.001178739, -0.001001726, -0.0008813142, -0.0008226628, -0.0007962568", \
            "-0.001640419, -0.00156531, -0.001407455, -0.001183902, -0.0009858607, -0.0008723817, -0.0008172169", \
            "-0.00147594, -0.001497257, -0.001471213, -0.001330486, -0.001113144, -0.0009442555, -0.0008494983", \
            "-0.0001189052, -0.0003340012, -0.0006815129, -0.0009841501, -0.001041952, -0.0009496073, -0.0008579025", \
            "0.004420194, 0.003966966, 0.003067789, 0.00171411, 0.0003032793, -0.0003592199, -0.0005896589", \
            "0.01578023, 0.0150746, 0.0135568, 0.0108333, 0.006926799, 0.003175158, 0.001094078"\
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
