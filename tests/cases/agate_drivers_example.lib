/* Example of the drivers' Liberty for the reader tests, in the form that the characteriser is to
   write. The areas, capacitances and table values are made up and come from no simulation. */
library (agate_drivers_example) {
  delay_model : table_lookup ;
  technology (cmos) ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1.0 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25.0 ;
  operating_conditions (tt_1p80v_25c) {
    process : 1.0 ;
    voltage : 1.8 ;
    temperature : 25.0 ;
  }
  default_operating_conditions : tt_1p80v_25c ;
  voltage_map (VPWR, 1.8) ;
  voltage_map (VPB, 1.8) ;
  voltage_map (VGND, 0.0) ;
  voltage_map (VNB, 0.0) ;
  input_threshold_pct_rise : 50.0 ;
  input_threshold_pct_fall : 50.0 ;
  output_threshold_pct_rise : 50.0 ;
  output_threshold_pct_fall : 50.0 ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_rise : 80.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;
  slew_derate_from_library : 1.0 ;
  default_cell_leakage_power : 0.0 ;
  default_fanout_load : 1.0 ;
  default_inout_pin_cap : 0.0 ;
  default_input_pin_cap : 0.0 ;
  default_output_pin_cap : 0.0 ;
  default_leakage_power_density : 0.0 ;
  default_max_transition : 1.5 ;

  lu_table_template (agate_delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0100, 0.1000, 0.5000") ;
    index_2 ("0.0010, 0.0100, 0.1000") ;
  }

  cell (agate_inv_1) {
    area : 4.4750 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0024 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0180, 0.0468, 0.3348", \
            "0.0432, 0.0720, 0.3600", \
            "0.1552, 0.1840, 0.4720" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0152, 0.0786, 0.7122", \
            "0.0350, 0.0984, 0.7320", \
            "0.1230, 0.1864, 0.8200" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0135, 0.0324, 0.2214", \
            "0.0351, 0.0540, 0.2430", \
            "0.1311, 0.1500, 0.3390" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0116, 0.0532, 0.4690", \
            "0.0296, 0.0712, 0.4870", \
            "0.1096, 0.1512, 0.5670" ) ;
        }
      }
    }
  }

  cell (agate_inv_2) {
    area : 6.9500 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0048 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0164, 0.0308, 0.1748", \
            "0.0416, 0.0560, 0.2000", \
            "0.1536, 0.1680, 0.3120" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0117, 0.0434, 0.3602", \
            "0.0315, 0.0632, 0.3800", \
            "0.1195, 0.1512, 0.4680" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0124, 0.0219, 0.1164", \
            "0.0341, 0.0435, 0.1380", \
            "0.1300, 0.1395, 0.2340" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0093, 0.0301, 0.2380", \
            "0.0273, 0.0481, 0.2560", \
            "0.1073, 0.1281, 0.3360" ) ;
        }
      }
    }
  }

  cell (agate_inv_4) {
    area : 11.9000 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0096 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0156, 0.0228, 0.0948", \
            "0.0408, 0.0480, 0.1200", \
            "0.1528, 0.1600, 0.2320" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0100, 0.0258, 0.1842", \
            "0.0298, 0.0456, 0.2040", \
            "0.1178, 0.1336, 0.2920" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0119, 0.0166, 0.0639", \
            "0.0335, 0.0382, 0.0855", \
            "0.1295, 0.1343, 0.1815" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0082, 0.0186, 0.1225", \
            "0.0262, 0.0366, 0.1405", \
            "0.1062, 0.1166, 0.2205" ) ;
        }
      }
    }
  }

  cell (agate_inv_8) {
    area : 21.8000 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0192 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0152, 0.0188, 0.0548", \
            "0.0404, 0.0440, 0.0800", \
            "0.1524, 0.1560, 0.1920" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0091, 0.0170, 0.0962", \
            "0.0289, 0.0368, 0.1160", \
            "0.1169, 0.1248, 0.2040" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0117, 0.0140, 0.0377", \
            "0.0333, 0.0356, 0.0593", \
            "0.1293, 0.1316, 0.1552" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0076, 0.0128, 0.0648", \
            "0.0256, 0.0308, 0.0828", \
            "0.1056, 0.1108, 0.1628" ) ;
        }
      }
    }
  }

  cell (agate_buf_1) {
    area : 5.9300 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0019 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0586, 0.0928, 0.4348", \
            "0.0838, 0.1180, 0.4600", \
            "0.1958, 0.2300, 0.5720" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0166, 0.0918, 0.8442", \
            "0.0364, 0.1116, 0.8640", \
            "0.1244, 0.1996, 0.9520" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0610, 0.0844, 0.3184", \
            "0.0826, 0.1060, 0.3400", \
            "0.1786, 0.2020, 0.4360" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0127, 0.0642, 0.5790", \
            "0.0307, 0.0822, 0.5970", \
            "0.1107, 0.1622, 0.6770" ) ;
        }
      }
    }
  }

  cell (agate_buf_2) {
    area : 7.8950 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0019 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0607, 0.0778, 0.2488", \
            "0.0859, 0.1030, 0.2740", \
            "0.1979, 0.2150, 0.3860" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0124, 0.0500, 0.4262", \
            "0.0322, 0.0698, 0.4460", \
            "0.1202, 0.1578, 0.5340" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0637, 0.0754, 0.1924", \
            "0.0853, 0.0970, 0.2140", \
            "0.1813, 0.1930, 0.3100" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0099, 0.0356, 0.2930", \
            "0.0279, 0.0536, 0.3110", \
            "0.1079, 0.1336, 0.3910" ) ;
        }
      }
    }
  }

  cell (agate_buf_4) {
    area : 11.8250 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0019 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0678, 0.0763, 0.1618", \
            "0.0930, 0.1015, 0.1870", \
            "0.2050, 0.2135, 0.2990" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0103, 0.0291, 0.2172", \
            "0.0301, 0.0489, 0.2370", \
            "0.1181, 0.1369, 0.3250" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0711, 0.0769, 0.1354", \
            "0.0926, 0.0985, 0.1570", \
            "0.1887, 0.1945, 0.2530" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0084, 0.0213, 0.1500", \
            "0.0264, 0.0393, 0.1680", \
            "0.1064, 0.1193, 0.2480" ) ;
        }
      }
    }
  }

  cell (agate_buf_8) {
    area : 19.6850 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0019 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0833, 0.0876, 0.1303", \
            "0.1085, 0.1128, 0.1555", \
            "0.2205, 0.2248, 0.2675" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0092, 0.0186, 0.1127", \
            "0.0290, 0.0385, 0.1325", \
            "0.1170, 0.1265, 0.2205" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0867, 0.0896, 0.1189", \
            "0.1083, 0.1112, 0.1405", \
            "0.2043, 0.2072, 0.2365" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0077, 0.0142, 0.0785", \
            "0.0257, 0.0322, 0.0965", \
            "0.1057, 0.1122, 0.1765" ) ;
        }
      }
    }
  }

  cell (agate_buf_16) {
    area : 26.2752 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0074 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.2000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0775, 0.0815, 0.1212", \
            "0.1009, 0.1049, 0.1446", \
            "0.2051, 0.2091, 0.2488" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0086, 0.0173, 0.1048", \
            "0.0270, 0.0358, 0.1232", \
            "0.1088, 0.1176, 0.2051" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0806, 0.0833, 0.1106", \
            "0.1007, 0.1034, 0.1307", \
            "0.1900, 0.1927, 0.2199" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0072, 0.0132, 0.0730", \
            "0.0239, 0.0299, 0.0897", \
            "0.0983, 0.1043, 0.1641" ) ;
        }
      }
    }
  }

  cell (agate_buf_32) {
    area : 51.2992 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0148 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.4000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0741, 0.0780, 0.1160", \
            "0.0966, 0.1004, 0.1384", \
            "0.1962, 0.2001, 0.2381" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0082, 0.0166, 0.1003", \
            "0.0258, 0.0343, 0.1179", \
            "0.1041, 0.1126, 0.1962" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0772, 0.0797, 0.1058", \
            "0.0964, 0.0990, 0.1250", \
            "0.1818, 0.1844, 0.2105" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0069, 0.0126, 0.0699", \
            "0.0229, 0.0287, 0.0859", \
            "0.0941, 0.0999, 0.1571" ) ;
        }
      }
    }
  }

  cell (agate_nand2_1) {
    area : 6.9500 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0024 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0023 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0212, 0.0518, 0.3578", \
            "0.0464, 0.0770, 0.3830", \
            "0.1584, 0.1890, 0.4950" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0157, 0.0830, 0.7562", \
            "0.0355, 0.1028, 0.7760", \
            "0.1235, 0.1908, 0.8640" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0243, 0.0594, 0.4104", \
            "0.0459, 0.0810, 0.4320", \
            "0.1419, 0.1770, 0.5280" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0156, 0.0928, 0.8650", \
            "0.0336, 0.1108, 0.8830", \
            "0.1136, 0.1908, 0.9630" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0252, 0.0558, 0.3618", \
            "0.0504, 0.0810, 0.3870", \
            "0.1624, 0.1930, 0.4990" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0157, 0.0830, 0.7562", \
            "0.0355, 0.1028, 0.7760", \
            "0.1235, 0.1908, 0.8640" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0283, 0.0634, 0.4144", \
            "0.0499, 0.0850, 0.4360", \
            "0.1459, 0.1810, 0.5320" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0156, 0.0928, 0.8650", \
            "0.0336, 0.1108, 0.8830", \
            "0.1136, 0.1908, 0.9630" ) ;
        }
      }
    }
  }

  cell (agate_nor2_1) {
    area : 6.9500 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0025 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0024 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A|B)" ;
      max_capacitance : 0.1000 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0329, 0.0878, 0.6368", \
            "0.0581, 0.1130, 0.6620", \
            "0.1701, 0.2250, 0.7740" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0216, 0.1424, 1.3502", \
            "0.0414, 0.1622, 1.3700", \
            "0.1294, 0.2502, 1.4580" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0156, 0.0354, 0.2334", \
            "0.0372, 0.0570, 0.2550", \
            "0.1332, 0.1530, 0.3510" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0118, 0.0554, 0.4910", \
            "0.0298, 0.0734, 0.5090", \
            "0.1098, 0.1534, 0.5890" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0369, 0.0918, 0.6408", \
            "0.0621, 0.1170, 0.6660", \
            "0.1741, 0.2290, 0.7780" ) ;
        }
        rise_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0216, 0.1424, 1.3502", \
            "0.0414, 0.1622, 1.3700", \
            "0.1294, 0.2502, 1.4580" ) ;
        }
        cell_fall (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0196, 0.0394, 0.2374", \
            "0.0412, 0.0610, 0.2590", \
            "0.1372, 0.1570, 0.3550" ) ;
        }
        fall_transition (agate_delay_3x3) {
          index_1 ("0.0100, 0.1000, 0.5000") ;
          index_2 ("0.0010, 0.0100, 0.1000") ;
          values ( \
            "0.0118, 0.0554, 0.4910", \
            "0.0298, 0.0734, 0.5090", \
            "0.1098, 0.1534, 0.5890" ) ;
        }
      }
    }
  }
}
