/* Case for tests/datasheet.test: the library header and the bacelle__c2_conv_reset_1
   group of lib/bacelle__tt_027C_1v80.lib as make lib wrote it, with rule-made values
   (0.1 ns and 0.0123 ns more at each entry) in the min_pulse_width table of RESET_B, so
   that no width equals the written one. */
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
    area : 11.2608;
    cell_footprint : "bacelle__c2_conv_reset";
    cell_leakage_power : 0.2016046;
    leakage_power () {
      when : "!A&!B&RESET_B";
      value : 0.2609334;
    }
    leakage_power () {
      when : "A&B&RESET_B";
      value : 0.0395026;
    }
    leakage_power () {
      when : "A&!B&RESET_B&!Q";
      value : 0.26109;
    }
    leakage_power () {
      when : "A&!B&RESET_B&Q";
      value : 0.07102907;
    }
    leakage_power () {
      when : "!A&B&RESET_B&!Q";
      value : 0.2610684;
    }
    leakage_power () {
      when : "!A&B&RESET_B&Q";
      value : 0.07862777;
    }
    leakage_power () {
      when : "!A&!B&!RESET_B";
      value : 0.2609226;
    }
    leakage_power () {
      when : "A&B&!RESET_B";
      value : 0.2610054;
    }
    leakage_power () {
      when : "A&!B&!RESET_B";
      value : 0.2609334;
    }
    leakage_power () {
      when : "!A&B&!RESET_B";
      value : 0.2609334;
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
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, L L H : - : L, H H H : - : H, L H H : - : N, H L H : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002439257;
      rise_capacitance : 0.002447669;
      fall_capacitance : 0.002430844;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B&RESET_B";
        rise_power (input_energy_7) {
            values ("-0.003300031, -0.003300777, -0.003300006, -0.003297824, -0.003298675, -0.003308565, -0.003315791");
        }
      }
      internal_power () {
        when : "B&RESET_B";
        fall_power (input_energy_7) {
            values ("0.003635876, 0.003641625, 0.003650693, 0.003664857, 0.003676884, 0.00368693, 0.00366192");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002590765;
      rise_capacitance : 0.002590983;
      fall_capacitance : 0.002590547;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A&RESET_B";
        rise_power (input_energy_7) {
            values ("-0.00384875, -0.003850153, -0.003847057, -0.003851214, -0.003858043, -0.003864536, -0.003880786");
        }
      }
      internal_power () {
        when : "A&RESET_B";
        fall_power (input_energy_7) {
            values ("0.004289148, 0.004282124, 0.004260992, 0.004230241, 0.004189214, 0.004149297, 0.004086949");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001238661;
      rise_capacitance : 0.001238794;
      fall_capacitance : 0.001238528;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A&!B";
        rise_power (input_energy_7) {
            values ("-0.001752862, -0.001750613, -0.00174839, -0.001749102, -0.001749877, -0.001748905, -0.001747937");
        }
      }
      internal_power () {
        when : "!A&!B";
        fall_power (input_energy_7) {
            values ("0.001753754, 0.001747455, 0.001743937, 0.00174441, 0.001744793, 0.001744511, 0.00174328");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_width_7) {
            values ("0.1, 0.1123, 0.1246, 0.1369, 0.1492, 0.1615, 0.1738");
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
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B&RESET_B";
        cell_fall (delay_7x7) {
            values ("0.239861, 0.247908, 0.265545, 0.300684, 0.368358, 0.509161, 0.843937", \
                    "0.24456, 0.252584, 0.270198, 0.305351, 0.373029, 0.513795, 0.848508", \
                    "0.253265, 0.26126, 0.278836, 0.313961, 0.381646, 0.522479, 0.857287", \
                    "0.272272, 0.28024, 0.297749, 0.332818, 0.400495, 0.541346, 0.876234", \
                    "0.319039, 0.326979, 0.344434, 0.379418, 0.447121, 0.588061, 0.922937", \
                    "0.41731, 0.425679, 0.444073, 0.480689, 0.550467, 0.692492, 1.02774", \
                    "0.58971, 0.599023, 0.619522, 0.660162, 0.735739, 0.883817, 1.22174");
        }
        fall_transition (delay_7x7) {
            values ("0.0492821, 0.0541776, 0.065753, 0.0921847, 0.154138, 0.313034, 0.742256", \
                    "0.0492595, 0.0541449, 0.0657257, 0.0921514, 0.154133, 0.312967, 0.742124", \
                    "0.0492307, 0.0541192, 0.0657161, 0.0921284, 0.154048, 0.313036, 0.743233", \
                    "0.0492632, 0.0541465, 0.0657458, 0.0921634, 0.154094, 0.313015, 0.744347", \
                    "0.0492878, 0.0541879, 0.0657534, 0.0922452, 0.154133, 0.313208, 0.744382", \
                    "0.0547207, 0.0596591, 0.0712227, 0.0973717, 0.158194, 0.314706, 0.744769", \
                    "0.0661556, 0.0713273, 0.0833845, 0.11027, 0.170596, 0.324411, 0.748251");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&RESET_B";
        rise_power (energy_7x7) {
            values ("0.01047759, 0.01055237, 0.0107342, 0.01109876, 0.01165606, 0.01201851, 0.01188396", \
                    "0.01036434, 0.01043805, 0.01061966, 0.01097819, 0.01153148, 0.01189269, 0.01175447", \
                    "0.01026556, 0.01033986, 0.01051889, 0.01087008, 0.01128506, 0.01173514, 0.01162682", \
                    "0.01018227, 0.01024885, 0.01040443, 0.01070821, 0.01107071, 0.01117544, 0.01144263", \
                    "0.01008689, 0.0101304, 0.0102404, 0.01047025, 0.01078342, 0.0106493, 0.01054784", \
                    "0.01030735, 0.01031899, 0.01036694, 0.01050576, 0.01067887, 0.01056742, 0.009092782", \
                    "0.01146177, 0.01143051, 0.01139758, 0.01140813, 0.01149428, 0.01130613, 0.01011745");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&RESET_B";
        fall_power (energy_7x7) {
            values ("0.01868292, 0.01873896, 0.01891866, 0.01929243, 0.01970656, 0.01999361, 0.02017327", \
                    "0.0186335, 0.0186881, 0.01886508, 0.0192347, 0.01964584, 0.01992078, 0.02008643", \
                    "0.01850877, 0.01856075, 0.01873365, 0.01910026, 0.0195126, 0.01978599, 0.01994066", \
                    "0.01831651, 0.01836636, 0.01853263, 0.01888855, 0.01929935, 0.01957897, 0.01973869", \
                    "0.01815842, 0.01819839, 0.01834203, 0.01866685, 0.01907896, 0.01938536, 0.01956754", \
                    "0.01831733, 0.01832075, 0.01839606, 0.01864669, 0.01904392, 0.01940004, 0.01962768", \
                    "0.01955586, 0.01951022, 0.01948482, 0.01960802, 0.01992123, 0.02028618, 0.02055148");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A&RESET_B";
        cell_rise (delay_7x7) {
            values ("0.143103, 0.152817, 0.175497, 0.227723, 0.353094, 0.671077, 1.49529", \
                    "0.146976, 0.156665, 0.17932, 0.23152, 0.356852, 0.674835, 1.49901", \
                    "0.156058, 0.165751, 0.188369, 0.240496, 0.365805, 0.683988, 1.50795", \
                    "0.177668, 0.187298, 0.209791, 0.26162, 0.386915, 0.705251, 1.52958", \
                    "0.221766, 0.231449, 0.254147, 0.305915, 0.431083, 0.749884, 1.57576", \
                    "0.2805, 0.290547, 0.313418, 0.365449, 0.491062, 0.810611, 1.63684", \
                    "0.338503, 0.350604, 0.376453, 0.430226, 0.555051, 0.874073, 1.70174");
        }
        rise_transition (delay_7x7) {
            values ("0.0533545, 0.0631394, 0.088384, 0.15532, 0.334768, 0.810483, 2.05216", \
                    "0.0533143, 0.0631455, 0.0884175, 0.155325, 0.334798, 0.810403, 2.05211", \
                    "0.0532832, 0.0631212, 0.088396, 0.155394, 0.335573, 0.810902, 2.05223", \
                    "0.0532339, 0.0630666, 0.0884068, 0.155385, 0.335333, 0.812854, 2.05328", \
                    "0.0553961, 0.0650998, 0.090054, 0.156406, 0.335474, 0.812617, 2.05884", \
                    "0.0621671, 0.0709775, 0.094307, 0.159164, 0.337619, 0.813665, 2.05882", \
                    "0.0780577, 0.0867845, 0.108006, 0.166716, 0.33957, 0.813686, 2.05988");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A&RESET_B";
        cell_fall (delay_7x7) {
            values ("0.239811, 0.247964, 0.265748, 0.300943, 0.368443, 0.50894, 0.843467", \
                    "0.242573, 0.250645, 0.268356, 0.303512, 0.371014, 0.511527, 0.845988", \
                    "0.250374, 0.258373, 0.275961, 0.311026, 0.378498, 0.519018, 0.853528", \
                    "0.272383, 0.280339, 0.297822, 0.332752, 0.400139, 0.540674, 0.875202", \
                    "0.330913, 0.338822, 0.356191, 0.391024, 0.458505, 0.599147, 0.933646", \
                    "0.460073, 0.468377, 0.486524, 0.522753, 0.591991, 0.733587, 1.0685", \
                    "0.664835, 0.674628, 0.695883, 0.737188, 0.812628, 0.959817, 1.29817");
        }
        fall_transition (delay_7x7) {
            values ("0.0492804, 0.0541603, 0.0657222, 0.0921963, 0.154207, 0.313094, 0.742265", \
                    "0.0492689, 0.0541423, 0.0657354, 0.092196, 0.154196, 0.312953, 0.742165", \
                    "0.0492627, 0.0541144, 0.0657326, 0.0921159, 0.154138, 0.313408, 0.743236", \
                    "0.0492645, 0.0541258, 0.0657422, 0.0921971, 0.154191, 0.313095, 0.74448", \
                    "0.0492577, 0.0542114, 0.0658489, 0.0923159, 0.154183, 0.313355, 0.744665", \
                    "0.0558687, 0.0605539, 0.0717395, 0.0975726, 0.157831, 0.314544, 0.74463", \
                    "0.0736609, 0.0786161, 0.0898988, 0.114697, 0.172458, 0.324684, 0.749766");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&RESET_B";
        rise_power (energy_7x7) {
            values ("0.01063332, 0.01071033, 0.01090141, 0.0112691, 0.01178057, 0.01205016, 0.01184339", \
                    "0.01058775, 0.01066474, 0.01085214, 0.01121962, 0.01173517, 0.01200586, 0.0117956", \
                    "0.01050258, 0.01057888, 0.01076174, 0.01111724, 0.01151003, 0.01187671, 0.01169294", \
                    "0.01036224, 0.01043001, 0.01058367, 0.01087385, 0.01122223, 0.01126298, 0.01145738", \
                    "0.01016309, 0.01019913, 0.01028979, 0.01049319, 0.01078472, 0.01063488, 0.01048373", \
                    "0.01037159, 0.01037281, 0.01039831, 0.01050345, 0.01065325, 0.01051503, 0.009021626", \
                    "0.01171432, 0.01167198, 0.01161809, 0.01159414, 0.0116313, 0.01141123, 0.01021822");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&RESET_B";
        fall_power (energy_7x7) {
            values ("0.0193224, 0.01938515, 0.0195685, 0.01991864, 0.02026022, 0.02045932, 0.02057825", \
                    "0.01920017, 0.01925949, 0.01943765, 0.01978946, 0.02012933, 0.02032077, 0.02043358", \
                    "0.01899602, 0.01904817, 0.01922057, 0.01956728, 0.01990895, 0.02009711, 0.02019488", \
                    "0.01875642, 0.01880482, 0.01896568, 0.01929653, 0.01963921, 0.01983599, 0.01993252", \
                    "0.01863238, 0.01866803, 0.01879872, 0.01908826, 0.01944423, 0.01968567, 0.01980709", \
                    "0.01895939, 0.01894734, 0.01899833, 0.01920562, 0.01956311, 0.01988435, 0.02007231", \
                    "0.02054537, 0.02047223, 0.02038479, 0.02042936, 0.02068146, 0.02102014, 0.02125114");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
            values ("0.164015, 0.17047, 0.184444, 0.212634, 0.270349, 0.402278, 0.735253", \
                    "0.168975, 0.17543, 0.189411, 0.21762, 0.275321, 0.40725, 0.740294", \
                    "0.180953, 0.187389, 0.201382, 0.229553, 0.287278, 0.419214, 0.752468", \
                    "0.209602, 0.216007, 0.229957, 0.258129, 0.315877, 0.447851, 0.781007", \
                    "0.277248, 0.283586, 0.297451, 0.325643, 0.383474, 0.51555, 0.848664", \
                    "0.409509, 0.416614, 0.43187, 0.462, 0.521771, 0.654576, 0.987729", \
                    "0.613103, 0.621829, 0.640365, 0.675765, 0.741299, 0.877826, 1.21199");
        }
        fall_transition (delay_7x7) {
            values ("0.0366382, 0.0412582, 0.0521347, 0.0771783, 0.138275, 0.305863, 0.74764", \
                    "0.0366355, 0.0412624, 0.0521224, 0.0771703, 0.138247, 0.305769, 0.747634", \
                    "0.0366377, 0.0412647, 0.0521199, 0.0770964, 0.138304, 0.305815, 0.748213", \
                    "0.0366524, 0.0412909, 0.0521787, 0.0772197, 0.13832, 0.305866, 0.748133", \
                    "0.0368355, 0.0414892, 0.0523681, 0.0773658, 0.138319, 0.305788, 0.748119", \
                    "0.0459978, 0.0506113, 0.0611045, 0.0848915, 0.143338, 0.306827, 0.747701", \
                    "0.0623547, 0.0675475, 0.0789714, 0.10275, 0.158363, 0.314015, 0.749562");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        when : "A&B";
        cell_rise (delay_7x7) {
            values ("0.155071, 0.16478, 0.187455, 0.239756, 0.365751, 0.685125, 1.51051", \
                    "0.159659, 0.169367, 0.19202, 0.244296, 0.370342, 0.68972, 1.51517", \
                    "0.169337, 0.179047, 0.201706, 0.254006, 0.380066, 0.699746, 1.52495", \
                    "0.187546, 0.197258, 0.219918, 0.272196, 0.398279, 0.718113, 1.54405", \
                    "0.220346, 0.230187, 0.253027, 0.305305, 0.431328, 0.751296, 1.57839", \
                    "0.269201, 0.279775, 0.303831, 0.357396, 0.483808, 0.803767, 1.6313", \
                    "0.319905, 0.332727, 0.36064, 0.418209, 0.546215, 0.866021, 1.69268");
        }
        rise_transition (delay_7x7) {
            values ("0.053354, 0.0631304, 0.0883696, 0.155155, 0.334718, 0.810237, 2.05191", \
                    "0.0533666, 0.063146, 0.0883518, 0.155324, 0.334732, 0.810242, 2.0519", \
                    "0.0533739, 0.0631269, 0.0883552, 0.155223, 0.335511, 0.810855, 2.05223", \
                    "0.05337, 0.0631121, 0.0883803, 0.155085, 0.335364, 0.810692, 2.05342", \
                    "0.0549916, 0.064652, 0.0896059, 0.155941, 0.335428, 0.811273, 2.05564", \
                    "0.0610988, 0.0707352, 0.0951459, 0.160029, 0.337069, 0.812814, 2.05776", \
                    "0.0776138, 0.0874938, 0.111195, 0.171634, 0.341455, 0.81255, 2.05967");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
            values ("0.02001555, 0.020144, 0.02042905, 0.02087215, 0.02131241, 0.02165213, 0.02192268", \
                    "0.01994447, 0.02007278, 0.02035914, 0.0208024, 0.02124292, 0.02158197, 0.02185114", \
                    "0.01985372, 0.01998132, 0.02026263, 0.02070612, 0.02115003, 0.02149207, 0.0217581", \
                    "0.01976839, 0.01988868, 0.02015523, 0.02058673, 0.02103787, 0.02139572, 0.02167297", \
                    "0.01976196, 0.01985867, 0.02008309, 0.02048628, 0.02096762, 0.02137608, 0.0216864", \
                    "0.02027493, 0.02031677, 0.02045653, 0.02078055, 0.02125871, 0.02172233, 0.02208238", \
                    "0.02210318, 0.02206713, 0.02207146, 0.0222518, 0.0226531, 0.02313069, 0.02351707");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A&B";
        rise_power (energy_7x7) {
            values ("0.01188566, 0.01195644, 0.01212926, 0.01247999, 0.0130838, 0.01355357, 0.01349025", \
                    "0.01185485, 0.01192598, 0.01209871, 0.01245331, 0.01305375, 0.01352712, 0.01346317", \
                    "0.01180068, 0.01187089, 0.01204233, 0.01239026, 0.0128711, 0.01343048, 0.01340384", \
                    "0.01172345, 0.01179358, 0.01196059, 0.01228961, 0.01272553, 0.01289782, 0.01325231", \
                    "0.01169046, 0.0117459, 0.01187949, 0.01215576, 0.01253042, 0.01245581, 0.01237092", \
                    "0.01192216, 0.01194607, 0.01202457, 0.01221534, 0.01246639, 0.01237311, 0.01085887", \
                    "0.01308432, 0.01306624, 0.01305484, 0.0130963, 0.01323802, 0.01305149, 0.01183839");
        }
      }
    }
  }
}
