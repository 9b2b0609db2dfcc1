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
      capacitance : 0.003024058;
      rise_capacitance : 0.003024152;
      fall_capacitance : 0.003023963;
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
            "0.02899656, 0.03427924, 0.04732011, 0.0786752, 0.1572857, 0.34757, 0.8432886", \
            "0.0362001, 0.0413191, 0.0542409, 0.085729, 0.1646044, 0.3551298, 0.8509214", \
            "0.0517499, 0.0583422, 0.0718485, 0.1029865, 0.1819327, 0.3726754, 0.868685", \
            "0.072862, 0.083358, 0.1052088, 0.1446209, 0.2232072, 0.4138327, 0.909854", \
            "0.10095, 0.116583, 0.150164, 0.212291, 0.317417, 0.508183, 1.003677", \
            "0.143156, 0.164809, 0.212677, 0.305965, 0.471288, 0.726644, 1.222077", \
            "0.214892, 0.244387, 0.310106, 0.441703, 0.689579, 1.094713, 1.745848"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02390106, 0.03094706, 0.0491137, 0.09456198, 0.2107604, 0.4935815, 1.231005", \
            "0.0243993, 0.0309368, 0.0491028, 0.0945696, 0.2107447, 0.493645, 1.23091", \
            "0.0349606, 0.0394369, 0.0533285, 0.0947325, 0.21073, 0.4936543, 1.231", \
            "0.0563905, 0.0637305, 0.079001, 0.1105733, 0.2124183, 0.49366, 1.23123", \
            "0.088571, 0.100469, 0.124995, 0.168358, 0.250723, 0.497686, 1.231054", \
            "0.140349, 0.157968, 0.196287, 0.266896, 0.38304, 0.585171, 1.23687", \
            "0.238729, 0.262372, 0.315955, 0.42307, 0.613523, 0.898906, 1.430473"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02012491, 0.0230675, 0.03027482, 0.04761787, 0.091213, 0.1969449, 0.4723919", \
            "0.0267533, 0.0298778, 0.0371257, 0.0546171, 0.0983619, 0.2041572, 0.4796348", \
            "0.0362793, 0.0412874, 0.0518042, 0.0711593, 0.1150333, 0.2209411, 0.4964518", \
            "0.0480426, 0.055692, 0.0719303, 0.1020152, 0.1541169, 0.2600376, 0.5355948", \
            "0.060415, 0.071921, 0.096385, 0.142156, 0.222145, 0.348872, 0.624125", \
            "0.068082, 0.085374, 0.122243, 0.19133, 0.313081, 0.50741, 0.829428", \
            "0.055055, 0.080819, 0.136257, 0.241038, 0.426586, 0.72512, 1.221521"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01206286, 0.01564122, 0.02482419, 0.04779725, 0.1065174, 0.2495563, 0.6224063", \
            "0.0141646, 0.0170174, 0.0251751, 0.0477902, 0.106532, 0.2495571, 0.6224583", \
            "0.0226487, 0.0260128, 0.0332319, 0.0511893, 0.1065139, 0.2495505, 0.6224702", \
            "0.0370882, 0.0420484, 0.0526662, 0.0729433, 0.1172257, 0.2496409, 0.6224468", \
            "0.062715, 0.069924, 0.085318, 0.114642, 0.16787, 0.275128, 0.62245", \
            "0.111223, 0.121885, 0.144424, 0.186869, 0.263887, 0.392775, 0.675055", \
            "0.208288, 0.224377, 0.25855, 0.322052, 0.434663, 0.622591, 0.951933"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.006916527, 0.007009179, 0.007154403, 0.007298393, 0.007392274, 0.007440096, 0.007469126", \
            "0.006764494, 0.006831731, 0.006965773, 0.007149103, 0.007307783, 0.007398852, 0.00744961", \
            "0.006740893, 0.006765929, 0.006833052, 0.006976182, 0.007170127, 0.007323818, 0.007417248", \
            "0.00698216, 0.006962551, 0.00693967, 0.006948462, 0.007051447, 0.007214772, 0.007354489", \
            "0.007825179, 0.00774787, 0.007608344, 0.007419409, 0.007248688, 0.007222156, 0.007311635", \
            "0.01016031, 0.009987363, 0.009661781, 0.009163561, 0.008524657, 0.007925768, 0.007580064", \
            "0.01632242, 0.01599417, 0.01534019, 0.01429069, 0.01283086, 0.01113255, 0.009429498"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.015, 0.034, 0.078, 0.18, 0.41, 0.94, 2.2");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.0008297135, -0.0007510751, -0.0006403477, -0.0005443462, -0.000487963, -0.0004625916, -0.0004519067", \
            "-0.001047569, -0.0009601054, -0.0008126102, -0.0006529875, -0.0005414476, -0.0004862624, -0.0004616149", \
            "-0.00122421, -0.001159477, -0.001023145, -0.0008240199, -0.0006410327, -0.0005339767, -0.0004816574", \
            "-0.001171649, -0.001164723, -0.001118031, -0.0009825691, -0.0007769976, -0.0006113014, -0.0005165252", \
            "-0.0005068021, -0.0005959625, -0.0007293889, -0.0008287365, -0.0007931265, -0.000661103, -0.000545623", \
            "0.001707963, 0.001477373, 0.001042072, 0.0004415502, -0.00009861729, -0.0003561375, -0.0004166009", \
            "0.007811412, 0.007400681, 0.006547374, 0.005108023, 0.003231898, 0.001634125, 0.0006228637"\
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
