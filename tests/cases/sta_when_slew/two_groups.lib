/* Made-up library: one two-input cell whose A-to-Y arc has a fast group when B is low and a slow one when B is high */
library (when_slew) {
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
  cell (xg) {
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
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (grid) { values ("0.100, 0.100", "0.100, 0.100"); }
        cell_fall (grid) { values ("0.100, 0.100", "0.100, 0.100"); }
        rise_transition (grid) { values ("0.020, 0.020", "0.020, 0.020"); }
        fall_transition (grid) { values ("0.020, 0.020", "0.020, 0.020"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (grid) { values ("0.300, 0.300", "0.300, 0.300"); }
        cell_fall (grid) { values ("0.300, 0.300", "0.300, 0.300"); }
        rise_transition (grid) { values ("0.500, 0.500", "0.500, 0.500"); }
        fall_transition (grid) { values ("0.500, 0.500", "0.500, 0.500"); }
      }
    }
  }
  cell (bf) {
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
        cell_rise (grid) { values ("0.050, 0.050", "0.150, 0.150"); }
        cell_fall (grid) { values ("0.050, 0.050", "0.150, 0.150"); }
        rise_transition (grid) { values ("0.020, 0.020", "0.020, 0.020"); }
        fall_transition (grid) { values ("0.020, 0.020", "0.020, 0.020"); }
      }
    }
  }
}
