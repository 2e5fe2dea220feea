/* cells_planted.lib: the cells of cells.lib, but MAJ's function leaves out the
   one minterm A=0 B=1 C=1.
   Times in ps, loads in fF. */
library (mapping_cells_planted) {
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
        cell_rise (t3x3) { values ("12, 32, 77", "18, 39, 88", "27, 50, 102"); }
        rise_transition (t3x3) { values ("8, 37, 100", "15, 45, 112", "24, 56, 126"); }
        cell_fall (t3x3) { values ("10, 28, 69", "17, 36, 81", "26, 47, 95"); }
        fall_transition (t3x3) { values ("7, 33, 90", "14, 41, 102", "23, 52, 116"); }
      }
    }
  }
  cell (NAND2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t3x3) { values ("15, 35, 80", "21, 42, 91", "30, 53, 105"); }
        rise_transition (t3x3) { values ("11, 40, 103", "18, 48, 115", "27, 59, 129"); }
        cell_fall (t3x3) { values ("13, 31, 72", "20, 39, 84", "29, 50, 98"); }
        fall_transition (t3x3) { values ("10, 36, 93", "17, 44, 105", "26, 55, 119"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (t3x3) { values ("18, 38, 83", "24, 45, 94", "33, 56, 108"); }
        rise_transition (t3x3) { values ("14, 43, 106", "21, 51, 118", "30, 62, 132"); }
        cell_fall (t3x3) { values ("16, 34, 75", "23, 42, 87", "32, 53, 101"); }
        fall_transition (t3x3) { values ("13, 39, 96", "20, 47, 108", "29, 58, 122"); }
      }
    }
  }
  cell (MAJ) {
    area : 3;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.7;
    }
    pin (Y) {
      direction : output;
      function : "(A & B) | (A & C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t3x3) { values ("24, 44, 89", "30, 51, 100", "39, 62, 114"); }
        rise_transition (t3x3) { values ("20, 49, 112", "27, 57, 124", "36, 68, 138"); }
        cell_fall (t3x3) { values ("22, 40, 81", "29, 48, 93", "38, 59, 107"); }
        fall_transition (t3x3) { values ("19, 45, 102", "26, 53, 114", "35, 64, 128"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (t3x3) { values ("27, 47, 92", "33, 54, 103", "42, 65, 117"); }
        rise_transition (t3x3) { values ("23, 52, 115", "30, 60, 127", "39, 71, 141"); }
        cell_fall (t3x3) { values ("25, 43, 84", "32, 51, 96", "41, 62, 110"); }
        fall_transition (t3x3) { values ("22, 48, 105", "29, 56, 117", "38, 67, 131"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (t3x3) { values ("30, 50, 95", "36, 57, 106", "45, 68, 120"); }
        rise_transition (t3x3) { values ("26, 55, 118", "33, 63, 130", "42, 74, 144"); }
        cell_fall (t3x3) { values ("28, 46, 87", "35, 54, 99", "44, 65, 113"); }
        fall_transition (t3x3) { values ("25, 51, 108", "32, 59, 120", "41, 70, 134"); }
      }
    }
  }
  cell (XOR2) {
    area : 3;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "(A & !B) | (!A & B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (t3x3) { values ("30, 50, 95", "36, 57, 106", "45, 68, 120"); }
        rise_transition (t3x3) { values ("26, 55, 118", "33, 63, 130", "42, 74, 144"); }
        cell_fall (t3x3) { values ("28, 46, 87", "35, 54, 99", "44, 65, 113"); }
        fall_transition (t3x3) { values ("25, 51, 108", "32, 59, 120", "41, 70, 134"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (t3x3) { values ("33, 53, 98", "39, 60, 109", "48, 71, 123"); }
        rise_transition (t3x3) { values ("29, 58, 121", "36, 66, 133", "45, 77, 147"); }
        cell_fall (t3x3) { values ("31, 49, 90", "38, 57, 102", "47, 68, 116"); }
        fall_transition (t3x3) { values ("28, 54, 111", "35, 62, 123", "44, 73, 137"); }
      }
    }
  }
}
