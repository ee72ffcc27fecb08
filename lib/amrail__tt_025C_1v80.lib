library ("amrail__tt_025C_1v80") {
  comment : "amrail: characterised with ngspice on Magic-extracted (C) netlists by amrail.char";
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6");
    index_2("1, 2, 3, 4, 5, 6");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6");
    index_2("1, 2, 3, 4, 5, 6");
  }
  cell ("amrail__clkbuf_2") {
    area : 7.992;
    cell_leakage_power : 0.6666;
    leakage_power () {
      value : 1.041;
      when : "!A";
    }
    leakage_power () {
      value : 0.292;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00198;
      rise_capacitance : 0.001982;
      fall_capacitance : 0.001978;
      max_transition : 1.2;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.175;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.0581, 0.06749, 0.08758, 0.1323, 0.242, 0.4965", \
            "0.06544, 0.07482, 0.09488, 0.1395, 0.2493, 0.5038", \
            "0.08414, 0.09342, 0.1133, 0.1579, 0.2678, 0.5224", \
            "0.1173, 0.1277, 0.1482, 0.1928, 0.3026, 0.5573", \
            "0.1602, 0.1737, 0.1971, 0.2423, 0.3519, 0.6066", \
            "0.2049, 0.2229, 0.2534, 0.3031, 0.4126, 0.6669");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.07773, 0.08678, 0.1033, 0.1331, 0.1965, 0.3381", \
            "0.08501, 0.09404, 0.1106, 0.1404, 0.2038, 0.3454", \
            "0.1047, 0.1137, 0.1302, 0.16, 0.2235, 0.3651", \
            "0.1496, 0.1592, 0.1764, 0.2067, 0.2704, 0.4121", \
            "0.2194, 0.2317, 0.253, 0.2875, 0.3541, 0.4965", \
            "0.3137, 0.3293, 0.3567, 0.3996, 0.4729, 0.617");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.0187, 0.0284, 0.05367, 0.1171, 0.2787, 0.6556", \
            "0.0187, 0.0284, 0.05367, 0.1171, 0.2787, 0.6556", \
            "0.01891, 0.0286, 0.05377, 0.1171, 0.2787, 0.6556", \
            "0.0237, 0.0324, 0.05591, 0.1178, 0.2787, 0.6556", \
            "0.03315, 0.04218, 0.06282, 0.1205, 0.2796, 0.6559", \
            "0.04698, 0.05919, 0.08018, 0.1303, 0.2821, 0.6569");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.01801, 0.02444, 0.03789, 0.06741, 0.1426, 0.325", \
            "0.01802, 0.02445, 0.03789, 0.06741, 0.1426, 0.325", \
            "0.01805, 0.02452, 0.03797, 0.06744, 0.1426, 0.325", \
            "0.02102, 0.02727, 0.04004, 0.06851, 0.1429, 0.325", \
            "0.03081, 0.03791, 0.05103, 0.0779, 0.1484, 0.3266", \
            "0.0454, 0.05403, 0.06984, 0.09678, 0.1611, 0.332");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.01263, 0.01292, 0.01347, 0.01405, 0.01444, 0.01462", \
            "0.01249, 0.01277, 0.01329, 0.01387, 0.01428, 0.01447", \
            "0.01229, 0.01248, 0.01287, 0.01341, 0.01391, 0.01419", \
            "0.01238, 0.01243, 0.01262, 0.01302, 0.01354, 0.01393", \
            "0.0134, 0.01329, 0.01324, 0.01339, 0.01378, 0.01421", \
            "0.01694, 0.01662, 0.01629, 0.01607, 0.01613, 0.01643");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.01837, 0.01872, 0.01931, 0.01983, 0.02014, 0.02027", \
            "0.01817, 0.0185, 0.01909, 0.01961, 0.01993, 0.02007", \
            "0.01797, 0.01824, 0.01876, 0.01931, 0.01969, 0.01987", \
            "0.01809, 0.01821, 0.01859, 0.01914, 0.01963, 0.01991", \
            "0.01961, 0.01935, 0.01943, 0.01983, 0.02034, 0.02072", \
            "0.02406, 0.02321, 0.02268, 0.02272, 0.0231, 0.0235");
        }
      }
    }
  }
  cell ("amrail__clkbuf_4") {
    area : 11.1888;
    cell_leakage_power : 1.187;
    leakage_power () {
      value : 2.082;
      when : "!A";
    }
    leakage_power () {
      value : 0.2925;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00198;
      rise_capacitance : 0.001983;
      fall_capacitance : 0.001978;
      max_transition : 1.2;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.35;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.08469, 0.09598, 0.1181, 0.164, 0.274, 0.5286", \
            "0.09213, 0.1034, 0.1256, 0.1714, 0.2815, 0.5361", \
            "0.111, 0.1223, 0.1444, 0.1902, 0.3002, 0.5549", \
            "0.1538, 0.1656, 0.188, 0.2336, 0.3435, 0.5982", \
            "0.2173, 0.2327, 0.259, 0.3064, 0.4161, 0.6705", \
            "0.2918, 0.3116, 0.346, 0.4001, 0.5106, 0.7643");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.1193, 0.131, 0.152, 0.1877, 0.2567, 0.4006", \
            "0.1268, 0.1385, 0.1595, 0.1951, 0.2642, 0.408", \
            "0.1464, 0.158, 0.179, 0.2146, 0.2837, 0.4276", \
            "0.1951, 0.2067, 0.2276, 0.2633, 0.3324, 0.4764", \
            "0.2919, 0.3056, 0.3298, 0.369, 0.4405, 0.5848", \
            "0.425, 0.4422, 0.4731, 0.5221, 0.6031, 0.752");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.02512, 0.03492, 0.05905, 0.1202, 0.2803, 0.657", \
            "0.02512, 0.0349, 0.05906, 0.1202, 0.2803, 0.657", \
            "0.02511, 0.03493, 0.05909, 0.1202, 0.2803, 0.657", \
            "0.02838, 0.03756, 0.06051, 0.1206, 0.2803, 0.657", \
            "0.03957, 0.0498, 0.07063, 0.1256, 0.2815, 0.6571", \
            "0.05554, 0.0693, 0.09224, 0.1404, 0.2861, 0.6583");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.02711, 0.03488, 0.05007, 0.08052, 0.1536, 0.3313", \
            "0.02712, 0.03488, 0.05008, 0.08052, 0.1536, 0.3313", \
            "0.02712, 0.03489, 0.05011, 0.08055, 0.1536, 0.3313", \
            "0.02734, 0.03513, 0.05037, 0.08073, 0.1536, 0.3313", \
            "0.03823, 0.04603, 0.06085, 0.08924, 0.1582, 0.3325", \
            "0.05812, 0.06721, 0.08458, 0.1141, 0.178, 0.3424");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.02591, 0.02611, 0.02674, 0.02782, 0.02884, 0.02943", \
            "0.02581, 0.02601, 0.02664, 0.02771, 0.02874, 0.02934", \
            "0.02567, 0.02585, 0.02639, 0.02734, 0.02839, 0.02908", \
            "0.0261, 0.02604, 0.0262, 0.02679, 0.02775, 0.0286", \
            "0.0279, 0.02749, 0.02712, 0.0271, 0.02763, 0.02844", \
            "0.03282, 0.03183, 0.03079, 0.02992, 0.0296, 0.02994");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.03152, 0.03146, 0.03219, 0.03331, 0.03418, 0.03464", \
            "0.03138, 0.03132, 0.03204, 0.03316, 0.03404, 0.0345", \
            "0.0312, 0.03111, 0.03178, 0.03287, 0.03378, 0.03427", \
            "0.03121, 0.03098, 0.03141, 0.03239, 0.03342, 0.03408", \
            "0.03379, 0.03264, 0.03223, 0.0327, 0.03366, 0.03448", \
            "0.04119, 0.03863, 0.03628, 0.03561, 0.03602, 0.03676");
        }
      }
    }
  }
  cell ("amrail__fill_1") {
    area : 1.5984;
    cell_leakage_power : 0;
    is_physical_only : true;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
  cell ("amrail__fill_2") {
    area : 3.1968;
    cell_leakage_power : 0;
    is_physical_only : true;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
  cell ("amrail__fill_4") {
    area : 6.3936;
    cell_leakage_power : 0;
    is_physical_only : true;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
  cell ("amrail__fill_8") {
    area : 12.7872;
    cell_leakage_power : 0;
    is_physical_only : true;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
  cell ("amrail__inv_1") {
    area : 3.1968;
    cell_leakage_power : 0.1458;
    leakage_power () {
      value : 0.00012;
      when : "!A";
    }
    leakage_power () {
      value : 0.2915;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001958;
      rise_capacitance : 0.00196;
      fall_capacitance : 0.001956;
      max_transition : 1.2;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.06;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01975, 0.02762, 0.04641, 0.0903, 0.1991, 0.4525", \
            "0.02737, 0.03494, 0.05367, 0.09781, 0.2069, 0.4604", \
            "0.04172, 0.0531, 0.07354, 0.1174, 0.2266, 0.4803", \
            "0.06063, 0.07921, 0.1127, 0.1663, 0.2748, 0.5284", \
            "0.08857, 0.1165, 0.1696, 0.2574, 0.3976, 0.6503", \
            "0.1329, 0.1718, 0.2481, 0.3822, 0.6064, 0.9371");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01392, 0.01836, 0.02898, 0.05401, 0.1163, 0.2614", \
            "0.02043, 0.02559, 0.03632, 0.06149, 0.1238, 0.269", \
            "0.02904, 0.03786, 0.05375, 0.08042, 0.1428, 0.288", \
            "0.03808, 0.05223, 0.07809, 0.12, 0.1889, 0.3339", \
            "0.0444, 0.06665, 0.1077, 0.1752, 0.2849, 0.4497", \
            "0.03734, 0.07099, 0.1337, 0.2382, 0.4107, 0.6695");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01677, 0.02758, 0.05463, 0.1196, 0.2819, 0.6607", \
            "0.01837, 0.02788, 0.05463, 0.1196, 0.2819, 0.6607", \
            "0.03049, 0.03846, 0.05897, 0.1196, 0.2819, 0.6607", \
            "0.05066, 0.06407, 0.08784, 0.135, 0.2825, 0.6607", \
            "0.08426, 0.1061, 0.1458, 0.2079, 0.3257, 0.6639", \
            "0.1451, 0.1751, 0.2355, 0.3374, 0.4964, 0.7709");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.008469, 0.01389, 0.02755, 0.06042, 0.1426, 0.3345", \
            "0.01129, 0.01543, 0.02772, 0.06042, 0.1426, 0.3345", \
            "0.02021, 0.02588, 0.03637, 0.06286, 0.1426, 0.3345", \
            "0.03592, 0.04483, 0.06106, 0.08809, 0.1513, 0.3345", \
            "0.06672, 0.0804, 0.1056, 0.1476, 0.2175, 0.3611", \
            "0.1267, 0.1472, 0.1852, 0.2486, 0.3552, 0.5195");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.005379, 0.005528, 0.005685, 0.005789, 0.005844, 0.005868", \
            "0.005207, 0.005307, 0.005477, 0.005659, 0.005787, 0.005852", \
            "0.005251, 0.005269, 0.005336, 0.005482, 0.005661, 0.005787", \
            "0.005654, 0.005591, 0.005518, 0.005489, 0.005562, 0.005695", \
            "0.007001, 0.006808, 0.006529, 0.0062, 0.005908, 0.005781", \
            "0.01064, 0.01021, 0.009559, 0.008745, 0.007778, 0.006896");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("-0.0008123, -0.0006982, -0.0005989, -0.0005441, -0.0005193, -0.0005094", \
            "-0.001055, -0.0009195, -0.0007535, -0.0006291, -0.0005602, -0.0005299", \
            "-0.001207, -0.00112, -0.0009571, -0.0007706, -0.0006345, -0.0005649", \
            "-0.001027, -0.001066, -0.001038, -0.0009103, -0.0007406, -0.0006222", \
            "0.000134, -0.00016, -0.0005036, -0.00071, -0.0007274, -0.0006484", \
            "0.003687, 0.003047, 0.002028, 0.0008997, 9.641e-05, -0.0002711");
        }
      }
    }
  }
  cell ("amrail__inv_2") {
    area : 4.7952;
    cell_leakage_power : 0.2916;
    leakage_power () {
      value : 0.00024;
      when : "!A";
    }
    leakage_power () {
      value : 0.5829;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.003782;
      rise_capacitance : 0.003786;
      fall_capacitance : 0.003778;
      max_transition : 1.2;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.12;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.01719, 0.02518, 0.04406, 0.08799, 0.1968, 0.4502", \
            "0.02499, 0.03256, 0.05132, 0.0955, 0.2046, 0.4581", \
            "0.03736, 0.04987, 0.07125, 0.1151, 0.2243, 0.478", \
            "0.05368, 0.07393, 0.1091, 0.1639, 0.2725, 0.5261", \
            "0.07851, 0.1084, 0.1638, 0.2536, 0.3952, 0.648", \
            "0.1191, 0.1606, 0.2397, 0.3763, 0.6026, 0.9346");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.01243, 0.01694, 0.02762, 0.05266, 0.1149, 0.2601", \
            "0.0184, 0.02408, 0.03495, 0.06013, 0.1225, 0.2677", \
            "0.02561, 0.03529, 0.052, 0.07907, 0.1415, 0.2867", \
            "0.03264, 0.04811, 0.07524, 0.1181, 0.1875, 0.3325", \
            "0.03594, 0.0602, 0.1031, 0.1722, 0.283, 0.4483", \
            "0.02474, 0.06124, 0.1268, 0.2335, 0.4077, 0.6675");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.01342, 0.02428, 0.05135, 0.1163, 0.2786, 0.6575", \
            "0.01584, 0.02488, 0.05135, 0.1163, 0.2786, 0.6575", \
            "0.02739, 0.03648, 0.05624, 0.1163, 0.2786, 0.6575", \
            "0.04553, 0.06034, 0.08534, 0.1324, 0.2793, 0.6575", \
            "0.07631, 0.09986, 0.1417, 0.2053, 0.3232, 0.6608", \
            "0.1347, 0.1663, 0.2288, 0.3331, 0.4938, 0.7683");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.006799, 0.01218, 0.02584, 0.05874, 0.141, 0.3328", \
            "0.01014, 0.01408, 0.02611, 0.05873, 0.141, 0.3328", \
            "0.01816, 0.0243, 0.03526, 0.06138, 0.141, 0.3328", \
            "0.03267, 0.0424, 0.05938, 0.08694, 0.1498, 0.3328", \
            "0.06177, 0.07667, 0.103, 0.1458, 0.2163, 0.3597", \
            "0.1195, 0.1416, 0.1812, 0.2459, 0.3535, 0.5183");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.009409, 0.009773, 0.01014, 0.01036, 0.01048, 0.01053", \
            "0.009143, 0.009353, 0.009717, 0.0101, 0.01036, 0.01049", \
            "0.009298, 0.009324, 0.009454, 0.009748, 0.01011, 0.01036", \
            "0.01017, 0.01002, 0.009848, 0.009776, 0.009918, 0.01018", \
            "0.01297, 0.01252, 0.01191, 0.01123, 0.01062, 0.01036", \
            "0.02043, 0.01945, 0.01805, 0.01635, 0.01439, 0.0126");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("-0.002587, -0.002293, -0.002056, -0.001935, -0.001883, -0.001862", \
            "-0.003065, -0.002754, -0.002376, -0.002106, -0.001963, -0.001901", \
            "-0.003308, -0.00313, -0.002785, -0.002392, -0.002111, -0.00197", \
            "-0.002823, -0.002951, -0.002922, -0.002668, -0.002323, -0.002084", \
            "-0.0002945, -0.0009938, -0.001783, -0.002244, -0.002291, -0.002135", \
            "0.007055, 0.00563, 0.003428, 0.001044, -0.0006226, -0.001374");
        }
      }
    }
  }
  cell ("amrail__invhs_1") {
    area : 3.1968;
    cell_leakage_power : 0.2145;
    leakage_power () {
      value : 7e-05;
      when : "!A";
    }
    leakage_power () {
      value : 0.429;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001908;
      rise_capacitance : 0.00191;
      fall_capacitance : 0.001905;
      max_transition : 1.2;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.06;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01657, 0.02306, 0.03863, 0.07516, 0.1658, 0.3771", \
            "0.02427, 0.03061, 0.04609, 0.08276, 0.1736, 0.3849", \
            "0.03619, 0.04694, 0.06601, 0.1024, 0.1932, 0.4047", \
            "0.0517, 0.06893, 0.1002, 0.1499, 0.2412, 0.4523", \
            "0.07452, 0.09991, 0.1484, 0.2294, 0.3592, 0.5732", \
            "0.1092, 0.1448, 0.2141, 0.3356, 0.5417, 0.8474");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01587, 0.02143, 0.0347, 0.06584, 0.1432, 0.3236", \
            "0.0221, 0.02799, 0.04142, 0.07279, 0.1503, 0.3308", \
            "0.03085, 0.04065, 0.05853, 0.09051, 0.1682, 0.3487", \
            "0.03988, 0.05519, 0.08362, 0.1305, 0.2116, 0.392", \
            "0.04693, 0.07016, 0.1138, 0.1874, 0.3096, 0.5017", \
            "0.04337, 0.07742, 0.1419, 0.2521, 0.4395, 0.7275");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01365, 0.02264, 0.04511, 0.09902, 0.2338, 0.5483", \
            "0.01642, 0.02364, 0.04511, 0.09902, 0.2338, 0.5483", \
            "0.02847, 0.03607, 0.05175, 0.09962, 0.2338, 0.5483", \
            "0.0475, 0.05996, 0.08175, 0.1201, 0.2365, 0.5483", \
            "0.08096, 0.1004, 0.1367, 0.1938, 0.2911, 0.558", \
            "0.1453, 0.1713, 0.2244, 0.3167, 0.4628, 0.6903");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.009905, 0.01658, 0.03324, 0.07332, 0.1736, 0.4075", \
            "0.01215, 0.01754, 0.03325, 0.07332, 0.1736, 0.4075", \
            "0.02156, 0.02807, 0.04036, 0.07459, 0.1736, 0.4075", \
            "0.03751, 0.04774, 0.06638, 0.09721, 0.1789, 0.4075", \
            "0.06872, 0.08386, 0.1123, 0.1604, 0.2402, 0.4253", \
            "0.1308, 0.1523, 0.1935, 0.2644, 0.3863, 0.574");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.005393, 0.005524, 0.005657, 0.005745, 0.005791, 0.00581", \
            "0.005272, 0.005355, 0.005498, 0.005648, 0.005753, 0.005805", \
            "0.005377, 0.005377, 0.005416, 0.005524, 0.005662, 0.005758", \
            "0.005922, 0.005828, 0.005711, 0.005627, 0.005637, 0.005713", \
            "0.007641, 0.007393, 0.007032, 0.006599, 0.006183, 0.00594", \
            "0.01216, 0.01166, 0.01087, 0.009856, 0.008639, 0.007491");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("-0.001002, -0.0008726, -0.0007515, -0.0006813, -0.000649, -0.0006361", \
            "-0.00128, -0.001134, -0.0009443, -0.0007905, -0.0007022, -0.0006626", \
            "-0.001422, -0.001341, -0.001177, -0.0009663, -0.0007988, -0.0007087", \
            "-0.001183, -0.001244, -0.00124, -0.001122, -0.0009324, -0.0007855", \
            "0.0002554, -0.0001292, -0.0005765, -0.0008516, -0.0009076, -0.000826", \
            "0.004609, 0.003808, 0.002513, 0.001084, 9.449e-05, -0.0003733");
        }
      }
    }
  }
  cell ("amrail__invls_1") {
    area : 3.1968;
    cell_leakage_power : 0.04176;
    leakage_power () {
      value : 0.00026;
      when : "!A";
    }
    leakage_power () {
      value : 0.08325;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002029;
      rise_capacitance : 0.002032;
      fall_capacitance : 0.002026;
      max_transition : 1.2;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.06;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.02765, 0.03914, 0.06662, 0.1304, 0.288, 0.6544", \
            "0.03499, 0.04601, 0.07324, 0.1374, 0.2956, 0.6624", \
            "0.05396, 0.0668, 0.09327, 0.1569, 0.3152, 0.6826", \
            "0.08256, 0.1035, 0.1416, 0.2071, 0.3644, 0.7317", \
            "0.1291, 0.1614, 0.2227, 0.3233, 0.4916, 0.8572", \
            "0.2119, 0.2567, 0.346, 0.5022, 0.7605, 1.156");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01076, 0.01367, 0.02071, 0.03737, 0.07889, 0.1757", \
            "0.01636, 0.0206, 0.02828, 0.04497, 0.08651, 0.1833", \
            "0.02239, 0.02975, 0.04292, 0.06408, 0.1056, 0.2024", \
            "0.02638, 0.03852, 0.06037, 0.09529, 0.1512, 0.2484", \
            "0.02046, 0.04038, 0.07628, 0.1339, 0.2256, 0.361", \
            "-0.01615, 0.01528, 0.07262, 0.1651, 0.3127, 0.5295");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.0247, 0.04032, 0.07936, 0.173, 0.4072, 0.9537", \
            "0.02475, 0.04032, 0.07936, 0.173, 0.4072, 0.9537", \
            "0.03467, 0.04604, 0.08032, 0.173, 0.4072, 0.9537", \
            "0.05646, 0.07218, 0.1014, 0.1788, 0.4072, 0.9537", \
            "0.09012, 0.1161, 0.1626, 0.2378, 0.426, 0.9537", \
            "0.1441, 0.1811, 0.2543, 0.3746, 0.5669, 1.003");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.00599, 0.009475, 0.0185, 0.0402, 0.09456, 0.2214", \
            "0.009768, 0.0125, 0.01963, 0.04021, 0.09456, 0.2214", \
            "0.01766, 0.02214, 0.03045, 0.04623, 0.09491, 0.2214", \
            "0.03239, 0.03936, 0.05219, 0.07361, 0.1126, 0.2232", \
            "0.06172, 0.07282, 0.09294, 0.1262, 0.1817, 0.2723", \
            "0.1181, 0.1358, 0.1676, 0.2188, 0.3036, 0.434");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.005294, 0.005465, 0.00568, 0.005848, 0.005944, 0.005972", \
            "0.005091, 0.00519, 0.005377, 0.005618, 0.005822, 0.005919", \
            "0.005093, 0.00512, 0.005197, 0.005361, 0.005604, 0.005789", \
            "0.005373, 0.00534, 0.005305, 0.00531, 0.005418, 0.005594", \
            "0.006343, 0.006221, 0.006039, 0.005822, 0.005631, 0.005522", \
            "0.009024, 0.008713, 0.008268, 0.007709, 0.007029, 0.005956");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("-0.0005958, -0.0005105, -0.0004445, -0.0004103, -0.000395, -0.0003888", \
            "-0.0007747, -0.0006609, -0.0005412, -0.0004616, -0.0004199, -0.0004016", \
            "-0.0009059, -0.0008202, -0.0006796, -0.0005474, -0.0004619, -0.0004208", \
            "-0.0007599, -0.0007752, -0.0007341, -0.0006253, -0.0005122, -0.0004451", \
            "0.0001702, -2.322e-05, -0.00026, -0.0004133, -0.0004369, -0.0004107", \
            "0.00295, 0.002517, 0.001826, 0.001022, 0.0003718, 2.531e-05");
        }
      }
    }
  }
  cell ("amrail__tap") {
    area : 1.5984;
    cell_leakage_power : 0;
    is_physical_only : true;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
  cell ("amrail__tiehi") {
    area : 3.1968;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("HI") {
      direction : output;
      function : "1";
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
  }
  cell ("amrail__tielo") {
    area : 3.1968;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : primary_ground;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : primary_power;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("LO") {
      direction : output;
      function : "0";
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
  }
}
