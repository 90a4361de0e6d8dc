/* Hand-written file that holds units but no library group */
time_unit : "1ps";
