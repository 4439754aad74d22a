/* ----------------------------------------------------------------------------
 * table_dcalc.lib: one-buffer library for table lookup checks
 * ---------------------------------------------------------------------------- */

/* The fall tables use the load-first template, so both axis orders are read. */

library (table_dcalc) {
  delay_model                   : table_lookup ;
  time_unit                     : "1ns" ;
  voltage_unit                  : "1V" ;
  current_unit                  : "1mA" ;
  pulling_resistance_unit       : "1kohm" ;
  leakage_power_unit            : "1nW" ;
  capacitive_load_unit (1, pf) ;

  nom_process                   : 1.0 ;
  nom_voltage                   : 1.8 ;
  nom_temperature               : 25.0 ;

  input_threshold_pct_rise      : 50.0 ;
  input_threshold_pct_fall      : 50.0 ;
  output_threshold_pct_rise     : 50.0 ;
  output_threshold_pct_fall     : 50.0 ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_upper_threshold_pct_rise : 80.0 ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;

  lu_table_template (slew_load_3x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.04, 0.15") ;
    index_2 ("0.002, 0.006, 0.018, 0.045") ;
  }

  lu_table_template (load_slew_4x3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.002, 0.006, 0.018, 0.045") ;
    index_2 ("0.01, 0.04, 0.15") ;
  }

  cell (tbuf) {
    area : 4.0 ;

    pin (A) {
      direction   : input ;
      capacitance : 0.0023 ;
    }

    pin (Y) {
      direction : output ;
      function  : "A" ;

      timing () {
        related_pin  : "A" ;
        timing_sense : positive_unate ;

        cell_rise (slew_load_3x4) {
          index_1 ("0.01, 0.04, 0.15") ;
          index_2 ("0.002, 0.006, 0.018, 0.045") ;
          values ("0.0440, 0.0608, 0.1093, 0.2234", \
                  "0.0543, 0.0741, 0.1277, 0.2488", \
                  "0.0849, 0.1102, 0.1734, 0.3077") ;
        }

        rise_transition (slew_load_3x4) {
          index_1 ("0.01, 0.04, 0.15") ;
          index_2 ("0.002, 0.006, 0.018, 0.045") ;
          values ("0.0317, 0.0610, 0.1494, 0.3608", \
                  "0.0453, 0.0762, 0.1676, 0.3828", \
                  "0.0913, 0.1253, 0.2219, 0.4444") ;
        }

        cell_fall (load_slew_4x3) {
          index_1 ("0.002, 0.006, 0.018, 0.045") ;
          index_2 ("0.01, 0.04, 0.15") ;
          values ("0.0363, 0.0468, 0.0755", \
                  "0.0508, 0.0652, 0.1013", \
                  "0.0905, 0.1117, 0.1606", \
                  "0.1803, 0.2109, 0.2772") ;
        }

        fall_transition (load_slew_4x3) {
          index_1 ("0.002, 0.006, 0.018, 0.045") ;
          index_2 ("0.01, 0.04, 0.15") ;
          values ("0.0257, 0.0387, 0.0809", \
                  "0.0487, 0.0640, 0.1105", \
                  "0.1171, 0.1363, 0.1902", \
                  "0.2789, 0.3037, 0.3678") ;
        }
      }
    }
  }
}
