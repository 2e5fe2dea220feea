/* output_port_timing.lib: one made-up cell, SPLIT, whose SN output is timed
   from its CON output as the kit's FAx1 CON-to-SN groups are, so that
   OpenSTA 3.1.0 gives Warning 1212 (timing group from output port) on
   reading it and nothing else. Times in ps, loads in fF. */
library (output_port_timing) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (typical) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : typical;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (t3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1, 4, 16");
  }
  cell (SPLIT) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (CON) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t3x3) { values ("20, 50, 140", "30, 61, 152", "45, 77, 170"); }
        rise_transition (t3x3) { values ("11, 41, 131", "21, 51, 143", "33, 66, 161"); }
        cell_fall (t3x3) { values ("16, 42, 118", "25, 53, 131", "39, 68, 149"); }
        fall_transition (t3x3) { values ("9, 35, 112", "18, 44, 123", "29, 57, 139"); }
      }
    }
    pin (SN) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "CON";
        timing_sense : negative_unate;
        cell_rise (t3x3) { values ("20, 50, 140", "30, 61, 152", "45, 77, 170"); }
        rise_transition (t3x3) { values ("11, 41, 131", "21, 51, 143", "33, 66, 161"); }
        cell_fall (t3x3) { values ("16, 42, 118", "25, 53, 131", "39, 68, 149"); }
        fall_transition (t3x3) { values ("9, 35, 112", "18, 44, 123", "29, 57, 139"); }
      }
    }
  }
}
