/*
  The reader test library cut short inside a timing group, as a copy stopped part way would leave it.
*/
library (reader_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (constraint_template_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80");
    index_2 ("10, 40");
  }
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("0.72, 2.88, 11.52");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.52;
    }
    pin (SE) {
      direction : input;
      capacitance : 0.48;
    }
    pin (D) {
      direction : input;
      capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x2) {
          values ( \
            "12.5, 9.25", \
            "14, 10.75", \
            "21.5, 16" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          index_1 ("4, 16, 64");
          index_2 ("8, 32");
          values ( \
            "6.5, 3", \
            "7.25, 0", \
            "11, -2.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x2) {
          values ( \
            "-1.25, 2.5", \
