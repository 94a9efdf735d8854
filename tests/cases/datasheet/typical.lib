/* Case for tests/datasheet.test: the bacelle__c2_weak_1 group of
   tests/fixtures/verilog/typical.lib, with rule-made values (a base, a step per row, a
   step per column and a step per arc) in the delay, transition and energy tables of Q,
   so that every entry differs from its neighbours, its other edge and its other
   input. */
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
  cell (bacelle__c2_weak_1) {
    area : 12.5120;
    cell_footprint : "bacelle__c2_weak";
    cell_leakage_power : 0.2659846;
    leakage_power () {
      when : "!A&!B";
      value : 0.2611296;
    }
    leakage_power () {
      when : "A&B";
      value : 0.01780618;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 0.261342;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 0.2713482;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 0.261288;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 0.5229936;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002703142;
      rise_capacitance : 0.002708656;
      fall_capacitance : 0.002697628;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B";
        rise_power (input_energy_7) {
            values ("-0.004861947, -0.004905491, -0.004926596, -0.004976654, -0.005026804, -0.005090762, -0.005130557");
        }
      }
      internal_power () {
        when : "B";
        fall_power (input_energy_7) {
            values ("0.004858431, 0.004842724, 0.004864197, 0.004909913, 0.004964679, 0.005026466, 0.005077919");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002447131;
      rise_capacitance : 0.002635617;
      fall_capacitance : 0.002258644;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A";
        rise_power (input_energy_7) {
            values ("-0.005036366, -0.005081754, -0.005116076, -0.005172868, -0.005210041, -0.005260229, -0.005321426");
        }
      }
      internal_power () {
        when : "A";
        fall_power (input_energy_7) {
            values ("0.004133891, 0.004115114, 0.004050261, 0.00396648, 0.003893677, 0.003823224, 0.003720634");
        }
      }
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
        when : "B";
        cell_rise (delay_7x7) {
            values ("0.15, 0.36, 0.57, 0.78, 0.99, 1.2, 1.41", \
                    "0.163, 0.373, 0.583, 0.793, 1.003, 1.213, 1.423", \
                    "0.176, 0.386, 0.596, 0.806, 1.016, 1.226, 1.436", \
                    "0.189, 0.399, 0.609, 0.819, 1.029, 1.239, 1.449", \
                    "0.202, 0.412, 0.622, 0.832, 1.042, 1.252, 1.462", \
                    "0.215, 0.425, 0.635, 0.845, 1.055, 1.265, 1.475", \
                    "0.228, 0.438, 0.648, 0.858, 1.068, 1.278, 1.488");
        }
        rise_transition (delay_7x7) {
            values ("0.05, 0.22, 0.39, 0.56, 0.73, 0.9, 1.07", \
                    "0.061, 0.231, 0.401, 0.571, 0.741, 0.911, 1.081", \
                    "0.072, 0.242, 0.412, 0.582, 0.752, 0.922, 1.092", \
                    "0.083, 0.253, 0.423, 0.593, 0.763, 0.933, 1.103", \
                    "0.094, 0.264, 0.434, 0.604, 0.774, 0.944, 1.114", \
                    "0.105, 0.275, 0.445, 0.615, 0.785, 0.955, 1.125", \
                    "0.116, 0.286, 0.456, 0.626, 0.796, 0.966, 1.136");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay_7x7) {
            values ("0.154, 0.364, 0.574, 0.784, 0.994, 1.204, 1.414", \
                    "0.167, 0.377, 0.587, 0.797, 1.007, 1.217, 1.427", \
                    "0.18, 0.39, 0.6, 0.81, 1.02, 1.23, 1.44", \
                    "0.193, 0.403, 0.613, 0.823, 1.033, 1.243, 1.453", \
                    "0.206, 0.416, 0.626, 0.836, 1.046, 1.256, 1.466", \
                    "0.219, 0.429, 0.639, 0.849, 1.059, 1.269, 1.479", \
                    "0.232, 0.442, 0.652, 0.862, 1.072, 1.282, 1.492");
        }
        fall_transition (delay_7x7) {
            values ("0.054, 0.224, 0.394, 0.564, 0.734, 0.904, 1.074", \
                    "0.065, 0.235, 0.405, 0.575, 0.745, 0.915, 1.085", \
                    "0.076, 0.246, 0.416, 0.586, 0.756, 0.926, 1.096", \
                    "0.087, 0.257, 0.427, 0.597, 0.767, 0.937, 1.107", \
                    "0.098, 0.268, 0.438, 0.608, 0.778, 0.948, 1.118", \
                    "0.109, 0.279, 0.449, 0.619, 0.789, 0.959, 1.129", \
                    "0.12, 0.29, 0.46, 0.63, 0.8, 0.97, 1.14");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_7x7) {
            values ("0.02, 0.0229, 0.0258, 0.0287, 0.0316, 0.0345, 0.0374", \
                    "0.0213, 0.0242, 0.0271, 0.03, 0.0329, 0.0358, 0.0387", \
                    "0.0226, 0.0255, 0.0284, 0.0313, 0.0342, 0.0371, 0.04", \
                    "0.0239, 0.0268, 0.0297, 0.0326, 0.0355, 0.0384, 0.0413", \
                    "0.0252, 0.0281, 0.031, 0.0339, 0.0368, 0.0397, 0.0426", \
                    "0.0265, 0.0294, 0.0323, 0.0352, 0.0381, 0.041, 0.0439", \
                    "0.0278, 0.0307, 0.0336, 0.0365, 0.0394, 0.0423, 0.0452");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_7x7) {
            values ("0.0204, 0.0233, 0.0262, 0.0291, 0.032, 0.0349, 0.0378", \
                    "0.0217, 0.0246, 0.0275, 0.0304, 0.0333, 0.0362, 0.0391", \
                    "0.023, 0.0259, 0.0288, 0.0317, 0.0346, 0.0375, 0.0404", \
                    "0.0243, 0.0272, 0.0301, 0.033, 0.0359, 0.0388, 0.0417", \
                    "0.0256, 0.0285, 0.0314, 0.0343, 0.0372, 0.0401, 0.043", \
                    "0.0269, 0.0298, 0.0327, 0.0356, 0.0385, 0.0414, 0.0443", \
                    "0.0282, 0.0311, 0.034, 0.0369, 0.0398, 0.0427, 0.0456");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_7x7) {
            values ("0.158, 0.368, 0.578, 0.788, 0.998, 1.208, 1.418", \
                    "0.171, 0.381, 0.591, 0.801, 1.011, 1.221, 1.431", \
                    "0.184, 0.394, 0.604, 0.814, 1.024, 1.234, 1.444", \
                    "0.197, 0.407, 0.617, 0.827, 1.037, 1.247, 1.457", \
                    "0.21, 0.42, 0.63, 0.84, 1.05, 1.26, 1.47", \
                    "0.223, 0.433, 0.643, 0.853, 1.063, 1.273, 1.483", \
                    "0.236, 0.446, 0.656, 0.866, 1.076, 1.286, 1.496");
        }
        rise_transition (delay_7x7) {
            values ("0.058, 0.228, 0.398, 0.568, 0.738, 0.908, 1.078", \
                    "0.069, 0.239, 0.409, 0.579, 0.749, 0.919, 1.089", \
                    "0.08, 0.25, 0.42, 0.59, 0.76, 0.93, 1.1", \
                    "0.091, 0.261, 0.431, 0.601, 0.771, 0.941, 1.111", \
                    "0.102, 0.272, 0.442, 0.612, 0.782, 0.952, 1.122", \
                    "0.113, 0.283, 0.453, 0.623, 0.793, 0.963, 1.133", \
                    "0.124, 0.294, 0.464, 0.634, 0.804, 0.974, 1.144");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_fall (delay_7x7) {
            values ("0.162, 0.372, 0.582, 0.792, 1.002, 1.212, 1.422", \
                    "0.175, 0.385, 0.595, 0.805, 1.015, 1.225, 1.435", \
                    "0.188, 0.398, 0.608, 0.818, 1.028, 1.238, 1.448", \
                    "0.201, 0.411, 0.621, 0.831, 1.041, 1.251, 1.461", \
                    "0.214, 0.424, 0.634, 0.844, 1.054, 1.264, 1.474", \
                    "0.227, 0.437, 0.647, 0.857, 1.067, 1.277, 1.487", \
                    "0.24, 0.45, 0.66, 0.87, 1.08, 1.29, 1.5");
        }
        fall_transition (delay_7x7) {
            values ("0.062, 0.232, 0.402, 0.572, 0.742, 0.912, 1.082", \
                    "0.073, 0.243, 0.413, 0.583, 0.753, 0.923, 1.093", \
                    "0.084, 0.254, 0.424, 0.594, 0.764, 0.934, 1.104", \
                    "0.095, 0.265, 0.435, 0.605, 0.775, 0.945, 1.115", \
                    "0.106, 0.276, 0.446, 0.616, 0.786, 0.956, 1.126", \
                    "0.117, 0.287, 0.457, 0.627, 0.797, 0.967, 1.137", \
                    "0.128, 0.298, 0.468, 0.638, 0.808, 0.978, 1.148");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_7x7) {
            values ("0.0208, 0.0237, 0.0266, 0.0295, 0.0324, 0.0353, 0.0382", \
                    "0.0221, 0.025, 0.0279, 0.0308, 0.0337, 0.0366, 0.0395", \
                    "0.0234, 0.0263, 0.0292, 0.0321, 0.035, 0.0379, 0.0408", \
                    "0.0247, 0.0276, 0.0305, 0.0334, 0.0363, 0.0392, 0.0421", \
                    "0.026, 0.0289, 0.0318, 0.0347, 0.0376, 0.0405, 0.0434", \
                    "0.0273, 0.0302, 0.0331, 0.036, 0.0389, 0.0418, 0.0447", \
                    "0.0286, 0.0315, 0.0344, 0.0373, 0.0402, 0.0431, 0.046");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_7x7) {
            values ("0.0212, 0.0241, 0.027, 0.0299, 0.0328, 0.0357, 0.0386", \
                    "0.0225, 0.0254, 0.0283, 0.0312, 0.0341, 0.037, 0.0399", \
                    "0.0238, 0.0267, 0.0296, 0.0325, 0.0354, 0.0383, 0.0412", \
                    "0.0251, 0.028, 0.0309, 0.0338, 0.0367, 0.0396, 0.0425", \
                    "0.0264, 0.0293, 0.0322, 0.0351, 0.038, 0.0409, 0.0438", \
                    "0.0277, 0.0306, 0.0335, 0.0364, 0.0393, 0.0422, 0.0451", \
                    "0.029, 0.0319, 0.0348, 0.0377, 0.0406, 0.0435, 0.0464");
        }
      }
    }
  }
}
