/* two_outputs.lib: a made-up cell with two outputs, for the OpenSTA script's
   unit test. Y = A ^ B with one timing group per state of B and a default
   group whose tables are slower than either state's; Z = !A. Every table entry differs, so that a swapped edge, state
   or output shows. Times in ps, loads in fF. */
library (two_outputs) {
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
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  cell (TWO_OUT) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(A & !B) | (!A & B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (t2x2) { values ("20, 50", "30, 60"); }
        rise_transition (t2x2) { values ("11, 41", "21, 51"); }
        cell_fall (t2x2) { values ("22, 52", "32, 62"); }
        fall_transition (t2x2) { values ("12, 42", "22, 52"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (t2x2) { values ("24, 54", "34, 64"); }
        rise_transition (t2x2) { values ("13, 43", "23, 53"); }
        cell_fall (t2x2) { values ("26, 56", "36, 66"); }
        fall_transition (t2x2) { values ("14, 44", "24, 54"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (t2x2) { values ("84, 94", "85, 95"); }
        rise_transition (t2x2) { values ("73, 83", "74, 84"); }
        cell_fall (t2x2) { values ("86, 96", "87, 97"); }
        fall_transition (t2x2) { values ("75, 85", "76, 86"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (t2x2) { values ("28, 58", "38, 68"); }
        rise_transition (t2x2) { values ("15, 45", "25, 55"); }
        cell_fall (t2x2) { values ("29, 59", "39, 69"); }
        fall_transition (t2x2) { values ("16, 46", "26, 56"); }
      }
    }
    pin (Z) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2x2) { values ("7, 37", "17, 47"); }
        rise_transition (t2x2) { values ("5, 35", "15, 45"); }
        cell_fall (t2x2) { values ("9, 39", "19, 49"); }
        fall_transition (t2x2) { values ("6, 36", "16, 46"); }
      }
    }
  }
}
