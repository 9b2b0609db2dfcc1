/* Bract standard cells, corner ss_100C_1v60: sky130 'ss' models, 100.0 C, VPWR = VPB = 1.6 V.
   Written by char/liberty.py from ngspice characterization (char/characterize.py)
   of the extracted cell netlists (R+C).  Do not edit: make liberty.
   Delay: input 50.0% to output 50.0% of VPWR.
   Transition: 20.0%-80.0% of VPWR, slew_derate 1.0; inputs are linear ramps.
   index_1 input transition (ns): 0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2
   index_2 output load (pF): 0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12
   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is
   within 0.1% of VPWR of its DC level, less leakage; the rising edge
   also less C_load * VPWR * dV (switching energy, which STA adds as 1/2 C V^2 per edge).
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
      value : 0.02956912;
    }
    leakage_power () {
      when : "A";
      value : 2.83235;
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
      capacitance : 0.00298999;
      rise_capacitance : 0.002956002;
      fall_capacitance : 0.003023978;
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
            "0.02899556, 0.03428094, 0.04731703, 0.0786772, 0.1572777, 0.347616, 0.8433083", \
            "0.0362013, 0.041321, 0.0542429, 0.0857319, 0.1646056, 0.3551296, 0.8509538", \
            "0.0517486, 0.0583422, 0.0718494, 0.1029878, 0.1819415, 0.3727329, 0.868641", \
            "0.0728504, 0.0833499, 0.1052087, 0.1446202, 0.2232023, 0.4139229, 0.910006", \
            "0.100943, 0.116574, 0.150149, 0.212292, 0.31742, 0.508226, 1.003747", \
            "0.143144, 0.164805, 0.212648, 0.305976, 0.471291, 0.726646, 1.222135", \
            "0.214878, 0.244371, 0.310082, 0.441645, 0.689496, 1.094726, 1.74589"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02390788, 0.03095375, 0.04910756, 0.09457615, 0.2107793, 0.4936598, 1.231009", \
            "0.0244045, 0.0309431, 0.0491016, 0.0945542, 0.210782, 0.4936771, 1.230991", \
            "0.0349608, 0.0394357, 0.0533351, 0.0947492, 0.2107771, 0.493656, 1.231156", \
            "0.0563961, 0.0637227, 0.0789998, 0.1106022, 0.2124624, 0.4935679, 1.231244", \
            "0.088571, 0.100453, 0.124995, 0.168342, 0.250793, 0.497686, 1.230828", \
            "0.14035, 0.157949, 0.196288, 0.266867, 0.383064, 0.585263, 1.23701", \
            "0.238714, 0.262369, 0.315952, 0.423013, 0.613575, 0.898718, 1.430655"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02012565, 0.02306813, 0.03027629, 0.04762115, 0.0912181, 0.1969449, 0.4724365", \
            "0.0267538, 0.0298781, 0.0371264, 0.0546182, 0.0983629, 0.2041694, 0.4796435", \
            "0.0362766, 0.0412868, 0.0518029, 0.0711606, 0.1150303, 0.2209431, 0.4965383", \
            "0.0480436, 0.0556913, 0.0719196, 0.1020081, 0.154118, 0.2600472, 0.5356256", \
            "0.060409, 0.071916, 0.096376, 0.142153, 0.222119, 0.348871, 0.624189", \
            "0.068075, 0.085366, 0.122222, 0.191342, 0.313077, 0.507424, 0.829434", \
            "0.055053, 0.080813, 0.136264, 0.240983, 0.426514, 0.725057, 1.2216"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01206428, 0.01564131, 0.02482125, 0.04778942, 0.1065198, 0.2495448, 0.6223857", \
            "0.014166, 0.0170142, 0.0251731, 0.0477917, 0.1065135, 0.2495195, 0.6223137", \
            "0.0226491, 0.0260142, 0.0332279, 0.0511873, 0.1065177, 0.2495203, 0.6223898", \
            "0.0370837, 0.0420488, 0.0526632, 0.0729359, 0.1172274, 0.2496272, 0.6224191", \
            "0.062712, 0.069918, 0.08531, 0.114647, 0.167878, 0.275078, 0.622338", \
            "0.11121, 0.121877, 0.144425, 0.186846, 0.263869, 0.392803, 0.674954", \
            "0.208292, 0.22435, 0.258539, 0.322024, 0.434591, 0.622512, 0.951773"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.006916949, 0.007009659, 0.007155087, 0.007299225, 0.00739373, 0.007438863, 0.007458086", \
            "0.00676507, 0.00683239, 0.006966501, 0.007150191, 0.007309383, 0.007399108, 0.00744129", \
            "0.0067411, 0.006766443, 0.006834444, 0.006977798, 0.007172463, 0.00732265, 0.007407008", \
            "0.006982161, 0.006962411, 0.006939534, 0.006950878, 0.007054375, 0.007216019, 0.007347449", \
            "0.007825215, 0.007747707, 0.007607982, 0.007418689, 0.007254112, 0.007225148, 0.007306515", \
            "0.01016031, 0.009987129, 0.009661221, 0.009162745, 0.008522497, 0.007934024, 0.007579583", \
            "0.01632247, 0.01599414, 0.01533993, 0.01428823, 0.01282741, 0.01112511, 0.009453338"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0008295713, -0.0007509438, -0.0006401717, -0.0005440882, -0.0004876638, -0.0004622995, -0.0004515631", \
            "-0.001047398, -0.0009599221, -0.0008124465, -0.0006528061, -0.0005411863, -0.0004860125, -0.000461278", \
            "-0.001224227, -0.001159505, -0.001023082, -0.0008238529, -0.0006408484, -0.0005337084, -0.0004813737", \
            "-0.001171747, -0.0011648, -0.001118046, -0.0009826098, -0.00077686, -0.0006111404, -0.0005162712", \
            "-0.0005069151, -0.0005960956, -0.0007294805, -0.000828838, -0.0007931749, -0.0006610415, -0.0005454254", \
            "0.001825145, 0.00159249, 0.001151937, 0.0005380134, -0.00009879718, -0.0003563786, -0.0004166538", \
            "0.008213915, 0.007802621, 0.006947747, 0.005504219, 0.003596381, 0.001695804, 0.0006223639"\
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
