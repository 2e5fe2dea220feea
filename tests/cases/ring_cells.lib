/* ring_cells.lib: a made-up inverting stage RING for the ring lookup's unit
   tests. Its A pin has rise and fall capacitances of their own, its delay
   tables are not planar and differ in every entry, and its transition
   tables are planar (rise 2 + 0.5 slew + 8 load, fall 1 + 0.25 slew + 10
   load), so that the settled slews have a closed form. Times in ps, loads
   in fF. */
library (ring_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.7;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 40");
    index_2 ("0.5, 1, 2");
  }
  cell (RING) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.75;
      rise_capacitance : 0.5;
      fall_capacitance : 0.75;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("5, 20, 40");
          index_2 ("0.5, 1, 2");
          values ("6, 9, 15", "10, 14, 22", "15, 20, 31");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("5, 20, 40");
          index_2 ("0.5, 1, 2");
          values ("8.5, 12.5, 20.5", "16, 20, 28", "26, 30, 38");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("5, 20, 40");
          index_2 ("0.5, 1, 2");
          values ("5, 8, 13", "9, 12, 19", "13, 18, 27");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("5, 20, 40");
          index_2 ("0.5, 1, 2");
          values ("7.25, 12.25, 22.25", "11, 16, 26", "16, 21, 31");
        }
      }
    }
  }
}
