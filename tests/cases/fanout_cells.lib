/* fanout_cells.lib: a made-up inverter INV for the fan-out lookup's unit
   tests, whose A pin has rise and fall capacitances of their own and whose
   2 x 2 tables differ in every entry. Times in ps, loads in fF. */
library (fanout_cells) {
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
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("2, 10");
  }
  cell (INV) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1.5;
      rise_capacitance : 1.25;
      fall_capacitance : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("2, 10");
          values ("10, 30", "20, 50");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("2, 10");
          values ("12, 28", "18, 44");
        }
      }
    }
  }
}
