/* Two-cell library for the SDF tests, in the form that the characteriser writes, with 2 x 2 tables
   whose corners all differ. The capacitances and table values are made up and come from no simulation. */
library (agate_chain_example) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : tt_025C_1v80 ;
  voltage_map (VPWR, 1.8) ;
  voltage_map (VGND, 0) ;
  lu_table_template (agate_delay_buf) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  lu_table_template (agate_delay_inv) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }

  cell (agate_buf_2) {
    area : 3.7536 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0022 ;
      rise_capacitance : 0.002 ;
      fall_capacitance : 0.0022 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_buf) {
          index_1 ("0.02, 0.1") ;
          index_2 ("0.001, 0.011") ;
          values ( \
            "0.1, 0.2", \
            "0.14, 0.26" ) ;
        }
        rise_transition (agate_delay_buf) {
          index_1 ("0.02, 0.1") ;
          index_2 ("0.001, 0.011") ;
          values ( \
            "0.04, 0.12", \
            "0.08, 0.18" ) ;
        }
        cell_fall (agate_delay_buf) {
          index_1 ("0.02, 0.1") ;
          index_2 ("0.001, 0.011") ;
          values ( \
            "0.08, 0.16", \
            "0.12, 0.22" ) ;
        }
        fall_transition (agate_delay_buf) {
          index_1 ("0.02, 0.1") ;
          index_2 ("0.001, 0.011") ;
          values ( \
            "0.03, 0.09", \
            "0.06, 0.14" ) ;
        }
      }
    }
  }

  cell (agate_inv_4) {
    area : 3.7536 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004 ;
      rise_capacitance : 0.004 ;
      fall_capacitance : 0.0036 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (agate_delay_inv) {
          index_1 ("0.02, 0.22") ;
          index_2 ("0.001, 0.021") ;
          values ( \
            "0.05, 0.09", \
            "0.1, 0.16" ) ;
        }
        rise_transition (agate_delay_inv) {
          index_1 ("0.02, 0.22") ;
          index_2 ("0.001, 0.021") ;
          values ( \
            "0.03, 0.07", \
            "0.05, 0.11" ) ;
        }
        cell_fall (agate_delay_inv) {
          index_1 ("0.02, 0.22") ;
          index_2 ("0.001, 0.021") ;
          values ( \
            "0.04, 0.07", \
            "0.08, 0.13" ) ;
        }
        fall_transition (agate_delay_inv) {
          index_1 ("0.02, 0.22") ;
          index_2 ("0.001, 0.021") ;
          values ( \
            "0.02, 0.05", \
            "0.04, 0.09" ) ;
        }
      }
    }
  }
}
