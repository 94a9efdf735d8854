/* Fixture for tests/verilog.test, cut from a typical library written by
   char/characterise.tcl: bacelle__c2_weak_1 whole and only the Q timing of the
   other two cells. */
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
            values ("0.180038, 0.188471, 0.209941, 0.263616, 0.397172, 0.735572, 1.60873", \
                    "0.184163, 0.192581, 0.214013, 0.267637, 0.401123, 0.739451, 1.61255", \
                    "0.193091, 0.201488, 0.222887, 0.276509, 0.410128, 0.748547, 1.6217", \
                    "0.21281, 0.22111, 0.242233, 0.295498, 0.429033, 0.76769, 1.64098", \
                    "0.248149, 0.256336, 0.277299, 0.330408, 0.464269, 0.803747, 1.67775", \
                    "0.296388, 0.30445, 0.32516, 0.377916, 0.511536, 0.851304, 1.72609", \
                    "0.34672, 0.354713, 0.375148, 0.427078, 0.559407, 0.898896, 1.7744");
        }
        rise_transition (delay_7x7) {
            values ("0.156443, 0.167048, 0.194832, 0.267731, 0.458781, 0.957794, 2.25833", \
                    "0.156229, 0.166826, 0.194575, 0.267462, 0.458531, 0.957601, 2.25823", \
                    "0.156204, 0.166726, 0.194505, 0.267325, 0.458378, 0.957397, 2.25803", \
                    "0.15691, 0.167337, 0.194607, 0.26741, 0.458379, 0.957403, 2.25792", \
                    "0.158543, 0.168687, 0.195781, 0.268009, 0.458407, 0.957375, 2.25788", \
                    "0.163418, 0.173679, 0.200196, 0.27081, 0.459926, 0.957804, 2.25786", \
                    "0.176731, 0.186051, 0.210383, 0.277822, 0.46382, 0.960139, 2.25867");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay_7x7) {
            values ("0.197219, 0.201747, 0.212989, 0.239877, 0.302952, 0.455601, 0.842225", \
                    "0.202387, 0.206918, 0.218164, 0.245055, 0.308138, 0.460772, 0.847382", \
                    "0.212767, 0.217283, 0.22858, 0.255528, 0.318669, 0.471356, 0.857976", \
                    "0.23633, 0.240981, 0.25225, 0.279467, 0.342776, 0.495509, 0.882172", \
                    "0.29032, 0.295031, 0.306465, 0.333913, 0.397477, 0.550325, 0.936979", \
                    "0.397494, 0.402516, 0.414973, 0.444207, 0.510528, 0.665227, 1.05236", \
                    "0.595667, 0.601432, 0.615544, 0.648408, 0.720867, 0.883444, 1.27846");
        }
        fall_transition (delay_7x7) {
            values ("0.0823453, 0.0862486, 0.0964648, 0.123214, 0.192988, 0.375463, 0.853024", \
                    "0.0824356, 0.0863112, 0.0965438, 0.123255, 0.193012, 0.375468, 0.852996", \
                    "0.0828697, 0.0867251, 0.0967992, 0.123634, 0.19316, 0.37556, 0.853043", \
                    "0.0848292, 0.0885477, 0.0988513, 0.12517, 0.194112, 0.375999, 0.853273", \
                    "0.0858864, 0.0895901, 0.099897, 0.126011, 0.194495, 0.376098, 0.85328", \
                    "0.0951759, 0.0993259, 0.108719, 0.134243, 0.200418, 0.378518, 0.853348", \
                    "0.111886, 0.114986, 0.124822, 0.149002, 0.214301, 0.389179, 0.859028");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_7x7) {
            values ("0.027247, 0.02740644, 0.02776191, 0.02840955, 0.02933122, 0.03057423, 0.03262251", \
                    "0.02693046, 0.02708867, 0.02744183, 0.02808861, 0.02901041, 0.03025407, 0.03229982", \
                    "0.02664397, 0.0267981, 0.02714108, 0.02779675, 0.02875358, 0.03003558, 0.03210735", \
                    "0.02641736, 0.02653682, 0.02682724, 0.02741418, 0.0283554, 0.02969005, 0.03180695", \
                    "0.02641316, 0.02653693, 0.02682571, 0.02742635, 0.02847345, 0.030002, 0.03228416", \
                    "0.02660239, 0.02669386, 0.02689799, 0.02740937, 0.02844668, 0.03019038, 0.03278047", \
                    "0.02758218, 0.02764134, 0.02779967, 0.02819173, 0.02909648, 0.03089225, 0.03391864");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_7x7) {
            values ("0.04474703, 0.04497433, 0.04549821, 0.04658453, 0.04866979, 0.05300874, 0.06327527", \
                    "0.0447213, 0.0449471, 0.045469, 0.04655568, 0.04864049, 0.05296628, 0.06321372", \
                    "0.0447262, 0.04495099, 0.04547253, 0.0465566, 0.04864737, 0.05297651, 0.06322413", \
                    "0.04502313, 0.04524037, 0.04574288, 0.04684145, 0.04893914, 0.05327811, 0.06354039", \
                    "0.04604316, 0.04629821, 0.04684446, 0.04804312, 0.05033184, 0.05483778, 0.06518187", \
                    "0.0494204, 0.04968174, 0.05029567, 0.05151199, 0.05407831, 0.05898215, 0.06958749", \
                    "0.05759747, 0.05785162, 0.05844504, 0.05984533, 0.06274522, 0.06828834, 0.07966323");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_7x7) {
            values ("0.185983, 0.19448, 0.216063, 0.269758, 0.402844, 0.740481, 1.61303", \
                    "0.19091, 0.199418, 0.221028, 0.274823, 0.407979, 0.745482, 1.61787", \
                    "0.20143, 0.209912, 0.231492, 0.285378, 0.418829, 0.75646, 1.62876", \
                    "0.225686, 0.233951, 0.255213, 0.308799, 0.442608, 0.780815, 1.6532", \
                    "0.267241, 0.275439, 0.296406, 0.349697, 0.484058, 0.823877, 1.69737", \
                    "0.32017, 0.328087, 0.348614, 0.401247, 0.53526, 0.875631, 1.75048", \
                    "0.373853, 0.381457, 0.401111, 0.451953, 0.583484, 0.923009, 1.79916");
        }
        rise_transition (delay_7x7) {
            values ("0.15654, 0.167146, 0.194933, 0.267828, 0.45886, 0.95784, 2.25835", \
                    "0.156403, 0.167003, 0.194781, 0.267691, 0.458751, 0.95777, 2.25832", \
                    "0.156269, 0.16684, 0.194626, 0.267495, 0.458597, 0.957642, 2.25825", \
                    "0.156361, 0.166877, 0.194853, 0.267594, 0.45854, 0.957462, 2.25807", \
                    "0.158742, 0.168871, 0.195924, 0.268192, 0.458493, 0.957367, 2.25787", \
                    "0.163513, 0.173429, 0.200216, 0.271379, 0.460764, 0.958101, 2.25783", \
                    "0.178129, 0.186547, 0.210594, 0.277975, 0.464291, 0.96119, 2.25934");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_fall (delay_7x7) {
            values ("0.193345, 0.19784, 0.209023, 0.235741, 0.298556, 0.450962, 0.837442", \
                    "0.197619, 0.202106, 0.213245, 0.239929, 0.302712, 0.455045, 0.841416", \
                    "0.207544, 0.212063, 0.223232, 0.249903, 0.31267, 0.464959, 0.851297", \
                    "0.232954, 0.237614, 0.248905, 0.275911, 0.338894, 0.491226, 0.877556", \
                    "0.298552, 0.303113, 0.314668, 0.341906, 0.405283, 0.557906, 0.944214", \
                    "0.432228, 0.437101, 0.449193, 0.477927, 0.543873, 0.697924, 1.08449", \
                    "0.681225, 0.686905, 0.700916, 0.733324, 0.805152, 0.967446, 1.36312");
        }
        fall_transition (delay_7x7) {
            values ("0.0823557, 0.0862559, 0.0964766, 0.123253, 0.19306, 0.375575, 0.853173", \
                    "0.0823716, 0.086287, 0.0964774, 0.123261, 0.193033, 0.375504, 0.853071", \
                    "0.0827948, 0.0867441, 0.0969386, 0.123443, 0.193222, 0.375575, 0.85305", \
                    "0.0844533, 0.0885597, 0.0988698, 0.125117, 0.194225, 0.375881, 0.853213", \
                    "0.0854076, 0.0892537, 0.0987272, 0.12531, 0.194279, 0.376106, 0.853289", \
                    "0.0959162, 0.0985909, 0.108845, 0.13349, 0.200633, 0.378582, 0.853349", \
                    "0.114647, 0.117825, 0.125902, 0.148945, 0.21243, 0.388494, 0.859358");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_7x7) {
            values ("0.03015713, 0.03033213, 0.03071385, 0.03136657, 0.032193, 0.03328577, 0.03522069", \
                    "0.03019216, 0.03037178, 0.03076679, 0.03144559, 0.03229493, 0.03336955, 0.03527924", \
                    "0.03003244, 0.0302131, 0.03060026, 0.03130937, 0.0322386, 0.03336144, 0.03526522", \
                    "0.02963603, 0.02978715, 0.03016481, 0.03088637, 0.03195268, 0.03324943, 0.0352233", \
                    "0.02934367, 0.02946967, 0.02977299, 0.03043383, 0.03162273, 0.03324998, 0.03544013", \
                    "0.02943585, 0.02950475, 0.02974475, 0.03025955, 0.03135589, 0.03323051, 0.03586405", \
                    "0.03026663, 0.03032531, 0.03047343, 0.0308507, 0.03174441, 0.03358389, 0.03670497");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_7x7) {
            values ("0.0440601, 0.04428064, 0.04478577, 0.04582541, 0.04784036, 0.05211113, 0.0623358", \
                    "0.04405631, 0.04427347, 0.04477274, 0.04580313, 0.04779897, 0.0520423, 0.06224783", \
                    "0.04400211, 0.04422168, 0.04472359, 0.04575398, 0.04774264, 0.0519638, 0.06214114", \
                    "0.04418771, 0.04439916, 0.04491673, 0.04597611, 0.04800023, 0.05225531, 0.06243475", \
                    "0.04545135, 0.04569398, 0.0462667, 0.04750067, 0.04981988, 0.05432889, 0.06463728", \
                    "0.05050962, 0.05071517, 0.05121211, 0.05239858, 0.05510519, 0.06006034, 0.07070774", \
                    "0.06199955, 0.06220959, 0.06280482, 0.06420045, 0.06710182, 0.07272388, 0.08423098");
        }
      }
    }
  }
  cell (bacelle__c2_conv_1) {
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
            values ("0.113648, 0.12253, 0.144071, 0.196117, 0.32572, 0.657977, 1.51962", \
                    "0.117755, 0.126638, 0.148142, 0.200155, 0.329713, 0.661902, 1.52348", \
                    "0.126845, 0.135722, 0.157159, 0.208977, 0.338512, 0.670713, 1.53227", \
                    "0.146883, 0.155935, 0.177244, 0.228376, 0.357534, 0.689717, 1.55128", \
                    "0.183115, 0.191946, 0.213686, 0.26516, 0.394633, 0.727283, 1.58924", \
                    "0.233311, 0.24273, 0.265227, 0.317338, 0.446501, 0.779566, 1.64192", \
                    "0.286497, 0.297618, 0.322487, 0.376357, 0.505369, 0.838104, 1.70106");
        }
        rise_transition (delay_7x7) {
            values ("0.0496274, 0.0595758, 0.0861409, 0.157619, 0.347631, 0.844867, 2.13984", \
                    "0.0497633, 0.059653, 0.0861346, 0.157581, 0.347562, 0.844787, 2.13978", \
                    "0.0504253, 0.0603037, 0.0864208, 0.157661, 0.347556, 0.844736, 2.13972", \
                    "0.05411, 0.0627966, 0.0886258, 0.158444, 0.347715, 0.844838, 2.13973", \
                    "0.0568139, 0.0670398, 0.0902018, 0.159484, 0.347905, 0.844833, 2.13972", \
                    "0.0628848, 0.0718192, 0.095846, 0.161726, 0.348648, 0.84513, 2.13972", \
                    "0.0753479, 0.0833466, 0.105913, 0.168274, 0.350391, 0.845875, 2.14026");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay_7x7) {
            values ("0.226203, 0.233799, 0.250533, 0.284156, 0.350119, 0.491665, 0.836485", \
                    "0.230065, 0.237648, 0.25438, 0.288016, 0.354001, 0.49555, 0.840365", \
                    "0.238984, 0.246557, 0.263282, 0.296954, 0.36297, 0.504559, 0.849376", \
                    "0.258528, 0.26617, 0.283019, 0.31704, 0.383352, 0.524972, 0.869706", \
                    "0.307885, 0.315135, 0.33192, 0.365751, 0.431985, 0.573598, 0.91834", \
                    "0.402472, 0.410644, 0.428497, 0.463971, 0.532601, 0.675584, 1.02063", \
                    "0.566627, 0.575701, 0.595419, 0.634832, 0.708903, 0.857072, 1.20404");
        }
        fall_transition (delay_7x7) {
            values ("0.0477492, 0.0524522, 0.0637507, 0.0902299, 0.154481, 0.322587, 0.777531", \
                    "0.0478364, 0.0525308, 0.0638646, 0.0903363, 0.154534, 0.322586, 0.777498", \
                    "0.0481792, 0.0529885, 0.0644903, 0.0907937, 0.154885, 0.32269, 0.777521", \
                    "0.0510715, 0.0546017, 0.0667316, 0.0935262, 0.156809, 0.323264, 0.7776", \
                    "0.0510178, 0.0553388, 0.0669277, 0.0933193, 0.156555, 0.323094, 0.77763", \
                    "0.0550798, 0.062047, 0.0725577, 0.0986139, 0.160271, 0.325162, 0.777948", \
                    "0.0667885, 0.0727121, 0.084528, 0.111022, 0.172437, 0.333658, 0.781283");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_7x7) {
            values ("0.114602, 0.123507, 0.145061, 0.196861, 0.325557, 0.656766, 1.51773", \
                    "0.119112, 0.127989, 0.149513, 0.201327, 0.330069, 0.661194, 1.52207", \
                    "0.1296, 0.138468, 0.159872, 0.211491, 0.340293, 0.671451, 1.53222", \
                    "0.154215, 0.163194, 0.184172, 0.234926, 0.363653, 0.695068, 1.55585", \
                    "0.195687, 0.204997, 0.226433, 0.277624, 0.406715, 0.739002, 1.60031", \
                    "0.249716, 0.259215, 0.281345, 0.332806, 0.4616, 0.794435, 1.65636", \
                    "0.304862, 0.315913, 0.340555, 0.393601, 0.521602, 0.853858, 1.71652");
        }
        rise_transition (delay_7x7) {
            values ("0.0496328, 0.0595773, 0.0861607, 0.157659, 0.34767, 0.844892, 2.13986", \
                    "0.0497243, 0.0596555, 0.0861694, 0.157614, 0.347616, 0.844841, 2.13983", \
                    "0.0506746, 0.0601079, 0.0864792, 0.157652, 0.347568, 0.844779, 2.13977", \
                    "0.0540505, 0.063469, 0.0884061, 0.158264, 0.347635, 0.844803, 2.13973", \
                    "0.0583666, 0.0655276, 0.0910325, 0.159518, 0.347818, 0.844836, 2.1397", \
                    "0.0647433, 0.072861, 0.0960337, 0.161647, 0.34862, 0.845282, 2.13972", \
                    "0.0774902, 0.0859369, 0.107395, 0.168229, 0.349917, 0.845408, 2.14036");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_fall (delay_7x7) {
            values ("0.232432, 0.240281, 0.257356, 0.291084, 0.356772, 0.497973, 0.842549", \
                    "0.234335, 0.242091, 0.259082, 0.292807, 0.358528, 0.499708, 0.844195", \
                    "0.241327, 0.24894, 0.265768, 0.299395, 0.365126, 0.506287, 0.850732", \
                    "0.262153, 0.270027, 0.286699, 0.320457, 0.386399, 0.527539, 0.871801", \
                    "0.322237, 0.329819, 0.346552, 0.379887, 0.445905, 0.587078, 0.931342", \
                    "0.447424, 0.454965, 0.472563, 0.507904, 0.576042, 0.718533, 1.0631", \
                    "0.641743, 0.650731, 0.671008, 0.710688, 0.784109, 0.931256, 1.27909");
        }
        fall_transition (delay_7x7) {
            values ("0.0477955, 0.0524971, 0.0638111, 0.0903909, 0.154772, 0.322841, 0.777726", \
                    "0.0478419, 0.052536, 0.0638799, 0.0904401, 0.154759, 0.322762, 0.777586", \
                    "0.0484047, 0.0532271, 0.0643701, 0.09093, 0.155088, 0.322817, 0.777559", \
                    "0.0509105, 0.0558457, 0.0668939, 0.0932696, 0.156881, 0.323483, 0.777659", \
                    "0.049857, 0.0564377, 0.067405, 0.0931056, 0.156404, 0.323403, 0.777692", \
                    "0.0581951, 0.0622983, 0.0729084, 0.0979949, 0.160945, 0.32498, 0.777895", \
                    "0.0732212, 0.0788718, 0.0898082, 0.114426, 0.173723, 0.333934, 0.782722");
        }
      }
    }
  }
  cell (bacelle__c2_sym_1) {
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
            values ("0.0876377, 0.0962309, 0.117345, 0.169021, 0.299507, 0.637312, 1.51647", \
                    "0.0923534, 0.100918, 0.122012, 0.173762, 0.304354, 0.642152, 1.52125", \
                    "0.102602, 0.111027, 0.131966, 0.183719, 0.314688, 0.652743, 1.53191", \
                    "0.121695, 0.12994, 0.150773, 0.202372, 0.333284, 0.671604, 1.55085", \
                    "0.146967, 0.155482, 0.17672, 0.228638, 0.360323, 0.699289, 1.57894", \
                    "0.170621, 0.179875, 0.201708, 0.253575, 0.385016, 0.72514, 1.60538", \
                    "0.164899, 0.176066, 0.201025, 0.254877, 0.385347, 0.72451, 1.60587");
        }
        rise_transition (delay_7x7) {
            values ("0.0516689, 0.0622115, 0.0901437, 0.164217, 0.358958, 0.866885, 2.18932", \
                    "0.0517093, 0.0622245, 0.0901111, 0.164187, 0.358926, 0.866837, 2.18922", \
                    "0.0522001, 0.0624153, 0.0902199, 0.164132, 0.35889, 0.86677, 2.1891", \
                    "0.0551694, 0.0654327, 0.0924402, 0.164931, 0.359002, 0.866767, 2.18897", \
                    "0.060399, 0.0692234, 0.0947943, 0.166191, 0.359437, 0.866572, 2.18883", \
                    "0.0674248, 0.0762563, 0.10029, 0.168299, 0.360452, 0.867462, 2.1887", \
                    "0.0860424, 0.0944192, 0.115159, 0.177169, 0.362218, 0.868308, 2.18994");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay_7x7) {
            values ("0.126999, 0.132917, 0.146148, 0.174015, 0.233351, 0.370787, 0.718624", \
                    "0.131396, 0.137333, 0.150602, 0.178519, 0.237876, 0.375293, 0.723084", \
                    "0.14135, 0.147291, 0.160571, 0.188568, 0.247979, 0.385404, 0.733206", \
                    "0.164715, 0.170721, 0.184088, 0.212381, 0.271925, 0.409247, 0.757091", \
                    "0.209455, 0.215964, 0.230002, 0.259377, 0.32022, 0.458123, 0.806111", \
                    "0.27522, 0.282081, 0.297491, 0.329355, 0.393526, 0.535279, 0.884427", \
                    "0.360784, 0.368847, 0.3872, 0.423995, 0.493462, 0.63765, 0.988367");
        }
        fall_transition (delay_7x7) {
            values ("0.0364873, 0.0410146, 0.0521004, 0.0786254, 0.143847, 0.315943, 0.777252", \
                    "0.0366407, 0.0411623, 0.0522144, 0.0786652, 0.143794, 0.315717, 0.776754", \
                    "0.0376761, 0.0421363, 0.0530555, 0.079235, 0.143965, 0.315635, 0.776407", \
                    "0.0417122, 0.0440788, 0.0550223, 0.0807196, 0.145211, 0.315933, 0.776341", \
                    "0.0449308, 0.0476388, 0.0591051, 0.0844478, 0.147009, 0.316308, 0.776228", \
                    "0.0530951, 0.0569959, 0.0676039, 0.0928562, 0.154706, 0.322389, 0.777777", \
                    "0.0734196, 0.0788313, 0.0889294, 0.112594, 0.170285, 0.330375, 0.783659");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_7x7) {
            values ("0.0884204, 0.0969343, 0.117766, 0.168738, 0.298331, 0.635508, 1.51434", \
                    "0.0928583, 0.101343, 0.122179, 0.173292, 0.303008, 0.64013, 1.51889", \
                    "0.102709, 0.111036, 0.131749, 0.183033, 0.313291, 0.650659, 1.52943", \
                    "0.12067, 0.128975, 0.149744, 0.20104, 0.33146, 0.66922, 1.54802", \
                    "0.145934, 0.154307, 0.175301, 0.226706, 0.357993, 0.696543, 1.57572", \
                    "0.168924, 0.178317, 0.200129, 0.251713, 0.382495, 0.721638, 1.60151", \
                    "0.162192, 0.173286, 0.198271, 0.252201, 0.382399, 0.720781, 1.60085");
        }
        rise_transition (delay_7x7) {
            values ("0.0516561, 0.0622153, 0.0901621, 0.164246, 0.358974, 0.866906, 2.18935", \
                    "0.0516926, 0.0622277, 0.090132, 0.164213, 0.358929, 0.866844, 2.18924", \
                    "0.0522162, 0.0624372, 0.090241, 0.164122, 0.358904, 0.866764, 2.1891", \
                    "0.0551392, 0.0657362, 0.0926627, 0.164941, 0.358998, 0.866736, 2.18898", \
                    "0.0598058, 0.0689725, 0.0939969, 0.165637, 0.359149, 0.866592, 2.18883", \
                    "0.0675436, 0.076329, 0.0998484, 0.167331, 0.358755, 0.866673, 2.18872", \
                    "0.0851525, 0.0934392, 0.114845, 0.176829, 0.361452, 0.866356, 2.18882");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_fall (delay_7x7) {
            values ("0.127518, 0.133373, 0.146472, 0.174109, 0.233254, 0.370591, 0.718376", \
                    "0.13176, 0.137646, 0.150781, 0.178479, 0.237665, 0.374993, 0.722742", \
                    "0.141955, 0.147857, 0.161045, 0.188819, 0.248052, 0.385361, 0.733162", \
                    "0.16586, 0.171903, 0.185108, 0.21328, 0.272624, 0.409794, 0.757562", \
                    "0.211743, 0.21816, 0.232161, 0.261356, 0.322081, 0.459818, 0.807671", \
                    "0.279391, 0.286527, 0.301923, 0.333851, 0.398024, 0.539191, 0.888022", \
                    "0.366668, 0.375001, 0.393537, 0.43065, 0.500717, 0.645013, 0.995118");
        }
        fall_transition (delay_7x7) {
            values ("0.0365026, 0.0410762, 0.052245, 0.0788359, 0.143933, 0.315639, 0.776359", \
                    "0.0366604, 0.0412227, 0.0523711, 0.0789042, 0.143954, 0.315599, 0.776228", \
                    "0.0376873, 0.0421711, 0.0531846, 0.0794838, 0.14415, 0.315635, 0.776173", \
                    "0.0415514, 0.0445336, 0.0552767, 0.0811802, 0.145383, 0.315997, 0.776277", \
                    "0.044191, 0.0469935, 0.0590718, 0.0843728, 0.14714, 0.316358, 0.776235", \
                    "0.0526999, 0.0582254, 0.0677491, 0.0925449, 0.154561, 0.321534, 0.777497", \
                    "0.0732323, 0.078356, 0.0887512, 0.112763, 0.170366, 0.329693, 0.782284");
        }
      }
    }
  }
}
