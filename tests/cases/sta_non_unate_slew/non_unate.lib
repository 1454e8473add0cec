/* Made-up library: a buffer whose rising output is fast and falling output slow, and a
   non_unate cell whose output transition grows with its input slew */
library (non_unate_slew) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (typical) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : typical;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 1");
  }
  cell (rf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("0.050, 0.050", "0.050, 0.050"); }
        cell_fall (grid) { values ("0.050, 0.050", "0.050, 0.050"); }
        rise_transition (grid) { values ("0.020, 0.020", "0.020, 0.020"); }
        fall_transition (grid) { values ("0.200, 0.200", "0.200, 0.200"); }
      }
    }
  }
  cell (nx) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("0.100, 0.100", "0.200, 0.200"); }
        cell_fall (grid) { values ("0.100, 0.100", "0.200, 0.200"); }
        rise_transition (grid) { values ("0.010, 0.010", "1.000, 1.000"); }
        fall_transition (grid) { values ("0.010, 0.010", "1.000, 1.000"); }
      }
    }
  }
}
