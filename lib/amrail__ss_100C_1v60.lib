library ("amrail__ss_100C_1v60") {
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "ss_100C_1v60";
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
    cell_leakage_power : 3.763;
    leakage_power () {
      value : 5.656;
      when : "!A";
    }
    leakage_power () {
      value : 1.871;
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
      capacitance : 0.001945;
      rise_capacitance : 0.001947;
      fall_capacitance : 0.001943;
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
          values("0.08619, 0.09911, 0.1258, 0.1832, 0.3235, 0.6487", \
            "0.09444, 0.1074, 0.134, 0.1915, 0.3317, 0.6569", \
            "0.1156, 0.1284, 0.155, 0.2124, 0.3528, 0.678", \
            "0.1643, 0.1775, 0.2041, 0.2615, 0.4019, 0.7274", \
            "0.2469, 0.2633, 0.2928, 0.3513, 0.4918, 0.8171", \
            "0.3646, 0.3872, 0.4245, 0.4872, 0.6278, 0.9533");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.1111, 0.1239, 0.1476, 0.1912, 0.2862, 0.5002", \
            "0.1187, 0.1315, 0.1552, 0.1989, 0.2938, 0.5078", \
            "0.1388, 0.1515, 0.1751, 0.2188, 0.3138, 0.5279", \
            "0.1882, 0.2008, 0.2245, 0.2683, 0.3635, 0.5776", \
            "0.2771, 0.2925, 0.3198, 0.3671, 0.4644, 0.6785", \
            "0.3882, 0.4086, 0.4434, 0.4989, 0.6024, 0.8187");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.02678, 0.03933, 0.07113, 0.151, 0.3562, 0.8357", \
            "0.02675, 0.03934, 0.07114, 0.151, 0.3562, 0.8357", \
            "0.02678, 0.03937, 0.07118, 0.151, 0.3562, 0.8357", \
            "0.02932, 0.04116, 0.072, 0.1512, 0.3562, 0.8357", \
            "0.04044, 0.05157, 0.07927, 0.1544, 0.3569, 0.8357", \
            "0.05869, 0.07214, 0.09746, 0.1639, 0.3597, 0.837");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.02566, 0.03499, 0.05515, 0.1004, 0.2168, 0.4974", \
            "0.02565, 0.035, 0.05515, 0.1004, 0.2168, 0.4974", \
            "0.02567, 0.03504, 0.05521, 0.1005, 0.2168, 0.4974", \
            "0.02634, 0.03561, 0.05564, 0.1007, 0.2168, 0.4974", \
            "0.03661, 0.04601, 0.06533, 0.1082, 0.2201, 0.4978", \
            "0.05498, 0.0661, 0.0863, 0.1269, 0.2324, 0.5034");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.01037, 0.01061, 0.01102, 0.01143, 0.01167, 0.01178", \
            "0.01027, 0.0105, 0.01092, 0.01133, 0.01158, 0.01168", \
            "0.0101, 0.01031, 0.01067, 0.01107, 0.01137, 0.0115", \
            "0.009964, 0.01008, 0.01033, 0.01069, 0.01105, 0.01127", \
            "0.01024, 0.01025, 0.01035, 0.01058, 0.01093, 0.0112", \
            "0.01153, 0.01141, 0.01133, 0.01136, 0.01157, 0.01171");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00146, 0.00438, 0.0117, 0.0292, 0.073, 0.175");
          values("0.01455, 0.01486, 0.01535, 0.01578, 0.01603, 0.01614", \
            "0.01444, 0.01475, 0.01524, 0.01568, 0.01593, 0.01604", \
            "0.01428, 0.01457, 0.01502, 0.01547, 0.01575, 0.01588", \
            "0.01414, 0.01434, 0.01472, 0.01518, 0.01556, 0.01576", \
            "0.01453, 0.01457, 0.01478, 0.01517, 0.01561, 0.01591", \
            "0.01618, 0.01595, 0.01589, 0.01609, 0.01647, 0.01683");
        }
      }
    }
  }
  cell ("amrail__clkbuf_4") {
    area : 11.1888;
    cell_leakage_power : 6.595;
    leakage_power () {
      value : 11.31;
      when : "!A";
    }
    leakage_power () {
      value : 1.881;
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
      capacitance : 0.001945;
      rise_capacitance : 0.001948;
      fall_capacitance : 0.001943;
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
          values("0.1259, 0.1419, 0.1724, 0.2327, 0.3738, 0.6992", \
            "0.1343, 0.1503, 0.1809, 0.2412, 0.3822, 0.7077", \
            "0.1556, 0.1716, 0.2021, 0.2624, 0.4035, 0.7289", \
            "0.2074, 0.2233, 0.2537, 0.3138, 0.4549, 0.7805", \
            "0.3141, 0.3331, 0.3664, 0.4278, 0.5687, 0.8942", \
            "0.4705, 0.4963, 0.5389, 0.6073, 0.7498, 1.075");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.1703, 0.1867, 0.2164, 0.2677, 0.3695, 0.586", \
            "0.1781, 0.1945, 0.2243, 0.2756, 0.3774, 0.5938", \
            "0.1983, 0.2147, 0.2444, 0.2957, 0.3975, 0.614", \
            "0.248, 0.2644, 0.294, 0.3453, 0.4472, 0.6637", \
            "0.3639, 0.3816, 0.4128, 0.4653, 0.5678, 0.7845", \
            "0.5298, 0.5525, 0.5919, 0.6543, 0.7656, 0.9854");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.03666, 0.04971, 0.08058, 0.1572, 0.3593, 0.8382", \
            "0.03667, 0.0497, 0.08057, 0.1572, 0.3593, 0.8382", \
            "0.03666, 0.04972, 0.08059, 0.1572, 0.3593, 0.8382", \
            "0.03692, 0.04998, 0.08082, 0.1573, 0.3593, 0.8382", \
            "0.0487, 0.06091, 0.0887, 0.1609, 0.3599, 0.8382", \
            "0.06997, 0.08548, 0.1125, 0.1764, 0.3654, 0.8393");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.03799, 0.04903, 0.07122, 0.1173, 0.2302, 0.5052", \
            "0.038, 0.04903, 0.07123, 0.1173, 0.2302, 0.5052", \
            "0.03799, 0.04904, 0.07124, 0.1173, 0.2302, 0.5052", \
            "0.03801, 0.04911, 0.07136, 0.1175, 0.2303, 0.5052", \
            "0.045, 0.05568, 0.07675, 0.1207, 0.2315, 0.5054", \
            "0.06776, 0.07992, 0.1023, 0.1451, 0.2489, 0.5122");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.02098, 0.0212, 0.02175, 0.02256, 0.02324, 0.0236", \
            "0.02092, 0.02114, 0.02169, 0.0225, 0.02319, 0.02355", \
            "0.0208, 0.02102, 0.02154, 0.02232, 0.02303, 0.02341", \
            "0.02074, 0.02087, 0.02124, 0.02188, 0.02262, 0.02311", \
            "0.02134, 0.02125, 0.02128, 0.02161, 0.02222, 0.02278", \
            "0.02333, 0.02293, 0.02255, 0.02239, 0.02261, 0.02271");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.00292, 0.00876, 0.0234, 0.0584, 0.146, 0.35");
          values("0.02452, 0.02472, 0.02543, 0.02637, 0.02709, 0.02746", \
            "0.02446, 0.02466, 0.02536, 0.02631, 0.02703, 0.0274", \
            "0.02434, 0.02453, 0.02521, 0.02614, 0.02688, 0.02727", \
            "0.02421, 0.02435, 0.02491, 0.02578, 0.02659, 0.02706", \
            "0.02472, 0.02456, 0.02477, 0.02542, 0.02628, 0.02694", \
            "0.02747, 0.02662, 0.02608, 0.02617, 0.02679, 0.02752");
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
    cell_leakage_power : 0.932;
    leakage_power () {
      value : 0.00333;
      when : "!A";
    }
    leakage_power () {
      value : 1.861;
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
      capacitance : 0.001923;
      rise_capacitance : 0.001925;
      fall_capacitance : 0.00192;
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
          values("0.02651, 0.03678, 0.06135, 0.1192, 0.263, 0.5983", \
            "0.03391, 0.04412, 0.06893, 0.1271, 0.2712, 0.6066", \
            "0.05175, 0.06436, 0.08904, 0.1473, 0.2917, 0.6273", \
            "0.07505, 0.09675, 0.135, 0.1971, 0.3413, 0.6771", \
            "0.1022, 0.1382, 0.2035, 0.306, 0.4674, 0.8024", \
            "0.128, 0.182, 0.2845, 0.4533, 0.7176, 1.098");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.02072, 0.02757, 0.04404, 0.08295, 0.1798, 0.4056", \
            "0.02859, 0.03557, 0.0523, 0.09143, 0.1884, 0.4143", \
            "0.04504, 0.05514, 0.07346, 0.1128, 0.21, 0.436", \
            "0.06884, 0.08573, 0.1161, 0.1647, 0.2619, 0.488", \
            "0.1045, 0.1324, 0.183, 0.2639, 0.3923, 0.6187", \
            "0.1545, 0.1986, 0.2795, 0.4104, 0.6188, 0.9228");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.02318, 0.03734, 0.0728, 0.1579, 0.3705, 0.8668", \
            "0.02327, 0.03734, 0.07279, 0.1579, 0.3705, 0.8668", \
            "0.0347, 0.04409, 0.07417, 0.1579, 0.3705, 0.8668", \
            "0.06002, 0.07404, 0.09922, 0.1657, 0.3705, 0.8668", \
            "0.1033, 0.128, 0.1702, 0.2362, 0.3959, 0.8668", \
            "0.172, 0.2122, 0.2849, 0.3955, 0.5643, 0.9334");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01375, 0.02229, 0.04375, 0.09529, 0.2242, 0.5249", \
            "0.01426, 0.02229, 0.04373, 0.09529, 0.2242, 0.5249", \
            "0.02355, 0.03003, 0.04658, 0.09529, 0.2242, 0.5249", \
            "0.04192, 0.05214, 0.07089, 0.1078, 0.2245, 0.5249", \
            "0.07685, 0.09336, 0.123, 0.1716, 0.2624, 0.5276", \
            "0.1408, 0.1671, 0.2142, 0.2899, 0.4136, 0.6239");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.00446, 0.004551, 0.004631, 0.004677, 0.004699, 0.004706", \
            "0.004298, 0.004392, 0.004518, 0.00462, 0.00468, 0.004705", \
            "0.004232, 0.004279, 0.004376, 0.004507, 0.004618, 0.004677", \
            "0.004335, 0.004329, 0.004343, 0.00441, 0.004526, 0.00462", \
            "0.004815, 0.004743, 0.004643, 0.004552, 0.004527, 0.004567", \
            "0.0062, 0.006021, 0.005749, 0.005409, 0.005052, 0.004696");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("-0.0004785, -0.0004038, -0.0003424, -0.00031, -0.0002954, -0.0002899", \
            "-0.0006766, -0.0005677, -0.0004463, -0.0003628, -0.0003198, -0.0003018", \
            "-0.0008489, -0.0007553, -0.000607, -0.0004638, -0.0003697, -0.0003247", \
            "-0.000868, -0.0008369, -0.000748, -0.0006007, -0.0004554, -0.0003679", \
            "-0.000523, -0.0005949, -0.0006535, -0.0006391, -0.0005369, -0.0004256", \
            "0.0007479, 0.0005037, 0.000165, -0.0001501, -0.000336, -0.000367");
        }
      }
    }
  }
  cell ("amrail__inv_2") {
    area : 4.7952;
    cell_leakage_power : 1.861;
    leakage_power () {
      value : 0.00442;
      when : "!A";
    }
    leakage_power () {
      value : 3.718;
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
      capacitance : 0.003712;
      rise_capacitance : 0.003716;
      fall_capacitance : 0.003708;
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
          values("0.02279, 0.03326, 0.05797, 0.1158, 0.2597, 0.595", \
            "0.03034, 0.04062, 0.06552, 0.1238, 0.2679, 0.6032", \
            "0.04637, 0.06039, 0.08564, 0.1439, 0.2883, 0.6239", \
            "0.06583, 0.08997, 0.1305, 0.1938, 0.338, 0.6737", \
            "0.08737, 0.1269, 0.1958, 0.3011, 0.4641, 0.7991", \
            "0.1064, 0.1649, 0.2723, 0.4452, 0.7128, 1.095");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.01818, 0.02517, 0.04172, 0.08064, 0.1775, 0.4033", \
            "0.02604, 0.03313, 0.04995, 0.08912, 0.1861, 0.412", \
            "0.04068, 0.05188, 0.07111, 0.1105, 0.2077, 0.4337", \
            "0.0616, 0.0803, 0.1125, 0.1623, 0.2596, 0.4857", \
            "0.09267, 0.1235, 0.1769, 0.2599, 0.3898, 0.6164", \
            "0.1359, 0.1845, 0.2698, 0.4041, 0.6149, 0.9203");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.0184, 0.03256, 0.06803, 0.1531, 0.3658, 0.862", \
            "0.01901, 0.03256, 0.06803, 0.1531, 0.3658, 0.862", \
            "0.03141, 0.04069, 0.06983, 0.1531, 0.3658, 0.862", \
            "0.0541, 0.06975, 0.09621, 0.1616, 0.3658, 0.862", \
            "0.09285, 0.1204, 0.1654, 0.2331, 0.3918, 0.862", \
            "0.1557, 0.1996, 0.2765, 0.3905, 0.5612, 0.9294");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.01084, 0.01937, 0.04083, 0.09237, 0.2213, 0.522", \
            "0.0118, 0.01947, 0.04082, 0.09237, 0.2213, 0.522", \
            "0.02094, 0.02812, 0.04415, 0.09237, 0.2213, 0.522", \
            "0.03779, 0.04906, 0.06875, 0.1056, 0.2217, 0.522", \
            "0.07014, 0.08843, 0.1197, 0.1693, 0.2603, 0.5248", \
            "0.1301, 0.1593, 0.2089, 0.2864, 0.4113, 0.6218");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("0.007763, 0.008008, 0.008203, 0.008305, 0.008352, 0.008366", \
            "0.007467, 0.007685, 0.007968, 0.008189, 0.008314, 0.008365", \
            "0.00739, 0.007485, 0.007688, 0.007961, 0.008189, 0.008308", \
            "0.007644, 0.00762, 0.00764, 0.007771, 0.008005, 0.008195", \
            "0.008663, 0.00849, 0.008267, 0.00807, 0.008011, 0.008091", \
            "0.01153, 0.01111, 0.01052, 0.009807, 0.009075, 0.008367");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values("-0.001795, -0.001587, -0.001433, -0.00136, -0.001329, -0.001317", \
            "-0.00221, -0.001936, -0.001652, -0.001468, -0.001377, -0.00134", \
            "-0.00251, -0.002305, -0.00198, -0.001673, -0.001477, -0.001386", \
            "-0.002481, -0.002429, -0.002252, -0.001947, -0.001649, -0.001472", \
            "-0.001689, -0.001878, -0.002029, -0.002014, -0.00181, -0.001587", \
            "0.001003, 0.0004298, -0.0003285, -0.001007, -0.001399, -0.001466");
        }
      }
    }
  }
  cell ("amrail__invhs_1") {
    area : 3.1968;
    cell_leakage_power : 1.21;
    leakage_power () {
      value : 0.00196;
      when : "!A";
    }
    leakage_power () {
      value : 2.419;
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
      capacitance : 0.001849;
      rise_capacitance : 0.001852;
      fall_capacitance : 0.001847;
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
          values("0.0216, 0.02981, 0.04965, 0.09666, 0.2138, 0.4871", \
            "0.02946, 0.03767, 0.05765, 0.1048, 0.2221, 0.4953", \
            "0.04475, 0.05678, 0.0781, 0.1253, 0.2427, 0.516", \
            "0.06136, 0.08266, 0.1192, 0.1752, 0.2924, 0.5657", \
            "0.07114, 0.1079, 0.1721, 0.2699, 0.4177, 0.6905", \
            "0.052, 0.1099, 0.2154, 0.3818, 0.6338, 0.9834");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.02955, 0.04034, 0.06611, 0.1268, 0.2778, 0.6297", \
            "0.03736, 0.04841, 0.07471, 0.1359, 0.2871, 0.6392", \
            "0.05907, 0.07076, 0.09712, 0.1588, 0.3105, 0.6628", \
            "0.09723, 0.1171, 0.1524, 0.2149, 0.3669, 0.7197", \
            "0.1632, 0.1967, 0.2565, 0.3509, 0.5095, 0.8622", \
            "0.2755, 0.3294, 0.427, 0.5826, 0.8259, 1.197");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01839, 0.02995, 0.05882, 0.1281, 0.3013, 0.7055", \
            "0.01931, 0.02995, 0.05882, 0.1281, 0.3013, 0.7055", \
            "0.03215, 0.03958, 0.06203, 0.1281, 0.3013, 0.7055", \
            "0.05751, 0.06981, 0.09211, 0.1413, 0.3014, 0.7055", \
            "0.1045, 0.1265, 0.1633, 0.2205, 0.3407, 0.7066", \
            "0.1816, 0.2203, 0.2863, 0.3825, 0.5282, 0.8064");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.02021, 0.03339, 0.06644, 0.1458, 0.3442, 0.8073", \
            "0.02018, 0.03339, 0.06644, 0.1458, 0.3442, 0.8073", \
            "0.0259, 0.03599, 0.06647, 0.1458, 0.3442, 0.8073", \
            "0.04635, 0.05843, 0.08126, 0.1481, 0.3442, 0.8073", \
            "0.08423, 0.1042, 0.1393, 0.1958, 0.3544, 0.8073", \
            "0.1512, 0.1837, 0.2408, 0.33, 0.4732, 0.8365");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.004431, 0.004491, 0.004535, 0.004558, 0.004568, 0.004572", \
            "0.004321, 0.0044, 0.004484, 0.00454, 0.004569, 0.004582", \
            "0.004251, 0.004304, 0.004392, 0.004481, 0.004543, 0.004572", \
            "0.004296, 0.004303, 0.004337, 0.00441, 0.004493, 0.004547", \
            "0.004609, 0.004556, 0.004492, 0.004455, 0.004473, 0.00452", \
            "0.005554, 0.005413, 0.005204, 0.004959, 0.004742, 0.004619");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("-0.0006003, -0.0005094, -0.0004318, -0.0003897, -0.0003707, -0.0003637", \
            "-0.0008466, -0.0007166, -0.0005669, -0.00046, -0.0004034, -0.0003796", \
            "-0.001052, -0.0009473, -0.000774, -0.0005947, -0.0004711, -0.000411", \
            "-0.001124, -0.001077, -0.0009672, -0.0007864, -0.0005962, -0.0004757", \
            "-0.0009708, -0.0009965, -0.000995, -0.0009234, -0.0007614, -0.0005902", \
            "-0.0002409, -0.0004034, -0.0005934, -0.0007349, -0.0007696, -0.0006814");
        }
      }
    }
  }
  cell ("amrail__invls_1") {
    area : 3.1968;
    cell_leakage_power : 0.3532;
    leakage_power () {
      value : 0.00658;
      when : "!A";
    }
    leakage_power () {
      value : 0.6999;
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
      capacitance : 0.001982;
      rise_capacitance : 0.001985;
      fall_capacitance : 0.001979;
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
          values("0.03865, 0.05401, 0.09062, 0.1762, 0.3883, 0.8824", \
            "0.04534, 0.06047, 0.09736, 0.1836, 0.3964, 0.8908", \
            "0.06634, 0.0809, 0.1171, 0.2034, 0.4168, 0.9118", \
            "0.1016, 0.1255, 0.1686, 0.2539, 0.467, 0.9625", \
            "0.1528, 0.1929, 0.266, 0.3823, 0.5961, 1.091", \
            "0.2261, 0.287, 0.4031, 0.5941, 0.8952, 1.395");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.01514, 0.01952, 0.03014, 0.05533, 0.1181, 0.2646", \
            "0.02323, 0.02789, 0.03861, 0.06388, 0.1267, 0.2732", \
            "0.03605, 0.04443, 0.05936, 0.08533, 0.1482, 0.2947", \
            "0.05287, 0.06722, 0.09277, 0.1331, 0.2, 0.3464", \
            "0.07283, 0.09732, 0.1409, 0.2095, 0.3165, 0.4763", \
            "0.08632, 0.1266, 0.1991, 0.3131, 0.4902, 0.7439");
        }
        rise_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.03479, 0.05559, 0.1076, 0.2325, 0.5447, 1.273", \
            "0.03478, 0.0556, 0.1076, 0.2325, 0.5447, 1.273", \
            "0.04035, 0.05771, 0.1076, 0.2325, 0.5447, 1.273", \
            "0.06722, 0.08414, 0.1213, 0.2334, 0.5447, 1.273", \
            "0.113, 0.1412, 0.1909, 0.2795, 0.5501, 1.273", \
            "0.1813, 0.228, 0.3121, 0.4418, 0.6651, 1.29");
        }
        fall_transition ("delay_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.009374, 0.01485, 0.02871, 0.062, 0.1453, 0.3396", \
            "0.01132, 0.01571, 0.0287, 0.062, 0.1453, 0.3396", \
            "0.02047, 0.02555, 0.03549, 0.06343, 0.1453, 0.3396", \
            "0.03755, 0.04547, 0.06018, 0.0852, 0.151, 0.3396", \
            "0.07156, 0.08444, 0.1076, 0.1458, 0.2103, 0.3585", \
            "0.1353, 0.1567, 0.1942, 0.2538, 0.3512, 0.5023");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("0.004464, 0.004581, 0.004702, 0.004783, 0.004824, 0.004599", \
            "0.004258, 0.004359, 0.004515, 0.004669, 0.004773, 0.004571", \
            "0.004173, 0.004223, 0.004326, 0.004489, 0.004658, 0.004484", \
            "0.00424, 0.004244, 0.004269, 0.004348, 0.0045, 0.004293", \
            "0.004607, 0.00456, 0.004494, 0.004438, 0.004442, 0.003844", \
            "0.005694, 0.005563, 0.005366, 0.005116, 0.004851, 0.001533");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
          index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values("-0.0003492, -0.0002966, -0.0002573, -0.0002376, -0.0002288, -0.0002252", \
            "-0.0004899, -0.0004039, -0.0003207, -0.0002692, -0.0002434, -0.0002325", \
            "-0.0006303, -0.0005442, -0.0004267, -0.0003296, -0.0002718, -0.0002453", \
            "-0.0006569, -0.0006191, -0.0005313, -0.0004138, -0.0003182, -0.000267", \
            "-0.0003529, -0.0004058, -0.0004449, -0.0004218, -0.0003465, -0.0002832", \
            "0.0007418, 0.000557, 0.0002915, 3.329e-05, -0.0001245, -0.0001738");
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
