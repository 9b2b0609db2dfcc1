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
    cell_leakage_power : 0.2667924;
    leakage_power () {
      when : "!A";
      value : 0.006763522;
    }
    leakage_power () {
      when : "A";
      value : 0.5268213;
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
      capacitance : 0.003295767;
      rise_capacitance : 0.003295898;
      fall_capacitance : 0.003295635;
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
            "0.02519244, 0.03021639, 0.0425303, 0.07186185, 0.1449541, 0.3216328, 0.7816055", \
            "0.02949844, 0.03430877, 0.0464468, 0.0759072, 0.149346, 0.3262812, 0.7863401", \
            "0.0407434, 0.045878, 0.0574503, 0.0864681, 0.1599642, 0.3372324, 0.797503", \
            "0.0571538, 0.064944, 0.0814963, 0.1124323, 0.1850413, 0.362127, 0.822683", \
            "0.0849, 0.0957357, 0.1197345, 0.1660266, 0.2483449, 0.423588, 0.883419", \
            "0.137682, 0.151695, 0.183392, 0.248306, 0.370569, 0.571202, 1.026866", \
            "0.244066, 0.262494, 0.303929, 0.388843, 0.558099, 0.854615, 1.366428"\
          );
        }
        rise_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.02217167, 0.02873837, 0.04564723, 0.08789954, 0.1958452, 0.458673, 1.144014", \
            "0.02214838, 0.02872391, 0.04564136, 0.08791335, 0.1958828, 0.4586704, 1.144006", \
            "0.0278783, 0.0327663, 0.0470566, 0.087903, 0.1958631, 0.4586322, 1.143992", \
            "0.0422864, 0.0487405, 0.0614806, 0.0944891, 0.195879, 0.4586376, 1.143927", \
            "0.0623443, 0.0719471, 0.0925621, 0.1308304, 0.2138612, 0.4587401, 1.143797", \
            "0.097049, 0.109344, 0.137852, 0.195115, 0.296666, 0.500875, 1.144022", \
            "0.167958, 0.182522, 0.217122, 0.292517, 0.442846, 0.689246, 1.229558"\
          );
        }
        cell_fall ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.01439132, 0.01652848, 0.02173524, 0.0342189, 0.06558877, 0.1416479, 0.3397946", \
            "0.01814357, 0.02043512, 0.02566836, 0.03825482, 0.0697156, 0.1458263, 0.3439922", \
            "0.0220728, 0.0257667, 0.0335217, 0.0477851, 0.0793247, 0.1555043, 0.3537044", \
            "0.0237777, 0.029274, 0.0410211, 0.0629078, 0.1010783, 0.1772425, 0.3754578", \
            "0.0185287, 0.026601, 0.0439518, 0.0769498, 0.1356167, 0.2296077, 0.427643", \
            "-0.007004, 0.004804, 0.030262, 0.07882, 0.166412, 0.309581, 0.549319", \
            "-0.08392, -0.067063, -0.030301, 0.040558, 0.169189, 0.382008, 0.745189"\
          );
        }
        fall_transition ("bract_delay_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.00868311, 0.0112642, 0.01790882, 0.03452161, 0.07698453, 0.1803874, 0.4500052", \
            "0.01024107, 0.01230288, 0.01818775, 0.03451343, 0.07698658, 0.1803967, 0.4499977", \
            "0.0162821, 0.0188307, 0.0244087, 0.0373358, 0.0769863, 0.1803994, 0.450008", \
            "0.0260605, 0.0297197, 0.0376224, 0.0528776, 0.0853822, 0.1805698, 0.4500073", \
            "0.0446345, 0.0498502, 0.0610976, 0.0829375, 0.1233043, 0.2019227, 0.4502252", \
            "0.080488, 0.088013, 0.104129, 0.13495, 0.19232, 0.290549, 0.496434", \
            "0.152314, 0.162893, 0.186111, 0.230567, 0.311458, 0.450457, 0.700321"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "0.009070915, 0.009222746, 0.009465518, 0.009708847, 0.009867144, 0.009941427, 0.009966972", \
            "0.008853083, 0.00895333, 0.009161389, 0.009459006, 0.009723395, 0.009871838, 0.009938693", \
            "0.008864318, 0.008893343, 0.008982207, 0.009191715, 0.009498404, 0.009743974, 0.009879967", \
            "0.009315901, 0.009276671, 0.009220876, 0.009205509, 0.009337112, 0.009580127, 0.009785546", \
            "0.01083559, 0.01070846, 0.01047492, 0.01013652, 0.009792646, 0.009663188, 0.009742823", \
            "0.01495237, 0.01466843, 0.01414343, 0.01334038, 0.01224776, 0.01112971, 0.01036398", \
            "0.02532351, 0.02480393, 0.02375764, 0.02209367, 0.01980791, 0.01699295, 0.01396556"\
          );
        }
        fall_power ("bract_energy_7x7") {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12");
          values ( \
            "-0.001323281, -0.001220614, -0.001081625, -0.0009678199, -0.000904193, -0.0008755263, -0.0008629845", \
            "-0.001579519, -0.001464393, -0.00127653, -0.001082728, -0.0009536379, -0.0008916417, -0.0008634589", \
            "-0.001808772, -0.001717788, -0.001533033, -0.00128004, -0.00106201, -0.0009396071, -0.0008807062", \
            "-0.001719769, -0.001719978, -0.001656556, -0.001467831, -0.001209946, -0.001019306, -0.0009147534", \
            "-0.0005017585, -0.0006911055, -0.000988779, -0.001217065, -0.001198144, -0.001053964, -0.0009351677", \
            "0.003490391, 0.003074026, 0.002249272, 0.001023062, -0.00007900623, -0.0005537822, -0.0007105325", \
            "0.01382209, 0.01316045, 0.01173773, 0.009186948, 0.005560547, 0.002486427, 0.0008215467"\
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
