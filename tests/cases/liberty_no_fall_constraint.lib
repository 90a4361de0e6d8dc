/*
  The reader test library with the fall_constraint table of setup_rising left out.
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
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x2) {
          values ( \
            "-1.25, 2.5", \
            "-3.75, 0.5", \
            "-9, -4.125" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          values ( \
            "4.5, 8", \
            "2.25, 6.75", \
            "-0.5, 3.25" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE";
        rise_constraint (constraint_template_3x2) {
          values ( \
            "-2.5, 1.75", \
            "-4, -0.25", \
            "-10.5, -5" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          values ( \
            "5, 9.5", \
            "3.5, 7", \
            "0.25, 4" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          values ( \
            "41.5, 47.25, 68", \
            "44, 50.5, 71.75" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("5, 20");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "39.25, 44.5, 63", \
            "42, 47.75, 66.5" \
          );
        }
        rise_transition (delay_template_2x3) {
          values ( \
            "12, 19.5, 48.25", \
            "13.5, 21, 49.75" \
          );
        }
        fall_transition (delay_template_2x3) {
          values ( \
            "10.25, 16.5, 41", \
            "11.75, 18, 42.5" \
          );
        }
      }
    }
  }
}
