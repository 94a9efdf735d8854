/* trimmed.lib with the min_pulse_width timing group of RESET_B (its lines 65-71) deleted by
   sed, for tests/clear_pulse.test: the Liberty has no pulse table to apply. */
library (bacelle__tt_027C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.80;
  voltage_map (VPWR, 1.80);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.80);
  voltage_map (VNB, 0);
  operating_conditions (tt_027C_1v80) {
    process : 1;
    temperature : 27;
    voltage : 1.80;
  }
  default_operating_conditions : tt_027C_1v80;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.001301666, 0.003388671, 0.008821836, 0.02296618, 0.05978859, 0.1556496");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.001301666, 0.003388671, 0.008821836, 0.02296618, 0.05978859, 0.1556496");
  }
  power_lut_template (input_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
  }
  lu_table_template (pulse_width_7) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
  }
  cell (bacelle__c2_conv_reset_1) {
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001238661;
      rise_capacitance : 0.001238794;
      fall_capacitance : 0.001238528;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Q) {
      direction : output;
      internal_node : "IQ";
      max_capacitance : 0.1556496;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B&RESET_B";
        cell_rise (delay_7x7) {
            values ("0.144511, 0.154209, 0.176852, 0.22907, 0.354636, 0.673193, 1.49778", \
                    "0.148089, 0.157785, 0.180424, 0.232598, 0.358149, 0.676594, 1.50112", \
                    "0.156421, 0.166122, 0.188745, 0.240851, 0.366344, 0.684917, 1.50941", \
                    "0.175902, 0.185556, 0.208056, 0.260002, 0.385358, 0.70412, 1.52919", \
                    "0.214827, 0.224627, 0.24749, 0.29952, 0.424846, 0.743848, 1.56995", \
                    "0.271399, 0.281683, 0.305061, 0.357649, 0.483516, 0.803175, 1.62953", \
                    "0.330026, 0.342141, 0.368282, 0.423081, 0.548802, 0.86804, 1.69543");
        }
        rise_transition (delay_7x7) {
            values ("0.0533512, 0.0631712, 0.0884636, 0.155119, 0.334835, 0.810394, 2.05216", \
                    "0.0533216, 0.0631072, 0.0883392, 0.155268, 0.334645, 0.810306, 2.05205", \
                    "0.0533195, 0.0630702, 0.0883306, 0.1553, 0.335506, 0.810857, 2.05228", \
                    "0.0533562, 0.0630903, 0.0884267, 0.155217, 0.335399, 0.812798, 2.05335", \
                    "0.0555875, 0.0652917, 0.0902149, 0.156536, 0.335601, 0.812576, 2.05898", \
                    "0.0616213, 0.0707644, 0.0945695, 0.159592, 0.337731, 0.812329, 2.0578", \
                    "0.0764138, 0.0853766, 0.107182, 0.167105, 0.33991, 0.813592, 2.05994");
        }
      }
    }
  }
}
