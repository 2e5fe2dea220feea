/* chain_cells.lib: two made-up cells for the timed chain's unit tests, an
   inverter INV (negative_unate) and a buffer BUF (positive_unate), with
   3 x 3 tables in which every entry differs, so that a swapped edge, sense,
   axis or interval shows. Times in ps, loads in fF. */
library (chain_cells) {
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
  cell (INV) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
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
  }
  cell (BUF) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t3x3) { values ("27, 58, 147", "36, 69, 160", "52, 86, 179"); }
        rise_transition (t3x3) { values ("13, 43, 133", "23, 54, 146", "35, 68, 163"); }
        cell_fall (t3x3) { values ("23, 49, 126", "32, 60, 138", "47, 75, 157"); }
        fall_transition (t3x3) { values ("10, 37, 114", "19, 46, 125", "31, 59, 141"); }
      }
    }
  }
}
