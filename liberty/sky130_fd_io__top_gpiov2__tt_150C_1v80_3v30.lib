/* Committed sample, generated: ./gopad build --grid ci --steps netlist,delay,capacitance,liberty --decks liberty (the first build of make check) wrote it from the sources of commit 1266285 in a fresh clone on 8 cores, 2026-12-21. signoff's rebuilt check compares build/liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib with it. */
library ("sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30") {
  comment : "Written by gopad liberty from the results in build/results/gpiov2/tt_150C_1v80_3v30. Units and thresholds from the header of sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib (kit corner tt_tt_025C_1v80_3v30, the nearest shipped one). Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2.";
  define (three_state_pullup_res, library, string);
  define (three_state_pulldn_res, library, string);
  technology (cmos);
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  three_state_pullup_res : "1";
  three_state_pulldn_res : "1";
  nom_process : 1;
  nom_temperature : 150;
  nom_voltage : 1.8;
  voltage_map (VCCD, 1.8);
  voltage_map (VCCHIB, 1.8);
  voltage_map (VDDIO, 3.3);
  voltage_map (VDDIO_Q, 3.3);
  voltage_map (VDDA, 3.3);
  voltage_map (VSWITCH, 3.3);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSSA, 0);
  operating_conditions ("tt_150C_1v80_3v30") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80_3v30";
  lu_table_template (gopad_delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }
  type (sky130_fd_io__top_gpiov2_dm_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell ("sky130_fd_io__top_gpiov2") {
    pad_cell : true;
    area : 16000;
    dont_touch : true;
    dont_use : true;
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VCCHIB) {
      voltage_name : VCCHIB;
      pg_type : primary_power;
    }
    pg_pin (VDDA) {
      voltage_name : VDDA;
      pg_type : primary_power;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VDDIO_Q) {
      voltage_name : VDDIO_Q;
      pg_type : primary_power;
    }
    pg_pin (VSSA) {
      voltage_name : VSSA;
      pg_type : primary_ground;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO) {
      voltage_name : VSSIO;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO_Q) {
      voltage_name : VSSIO_Q;
      pg_type : primary_ground;
    }
    pg_pin (VSWITCH) {
      voltage_name : VSWITCH;
      pg_type : primary_power;
    }
    pin ("AMUXBUS_A") {
      direction : inout;
    }
    pin ("AMUXBUS_B") {
      direction : inout;
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0424725;
      rise_capacitance : 0.0429973;
      fall_capacitance : 0.0419477;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0238632;
      rise_capacitance : 0.0240064;
      fall_capacitance : 0.02372;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.02744425;
      rise_capacitance : 0.0276053;
      fall_capacitance : 0.0272832;
    }
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_dm_bus;
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      pin ("DM[2]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.007079165;
        rise_capacitance : 0.00721019;
        fall_capacitance : 0.00694814;
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.00611461;
        rise_capacitance : 0.006291;
        fall_capacitance : 0.00593822;
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.009673735;
        rise_capacitance : 0.00982795;
        fall_capacitance : 0.00951952;
      }
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0184177;
      rise_capacitance : 0.0191484;
      fall_capacitance : 0.017687;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.01182925;
      rise_capacitance : 0.0119032;
      fall_capacitance : 0.0117553;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0396744;
      rise_capacitance : 0.0397388;
      fall_capacitance : 0.03961;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0638605;
      rise_capacitance : 0.0640806;
      fall_capacitance : 0.0636404;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.03302;
      rise_capacitance : 0.0330055;
      fall_capacitance : 0.0330345;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.006119835;
      rise_capacitance : 0.00609194;
      fall_capacitance : 0.00614773;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00763703;
      rise_capacitance : 0.00775417;
      fall_capacitance : 0.00751989;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00550716;
      rise_capacitance : 0.00558361;
      fall_capacitance : 0.00543071;
    }
    pin ("IN") {
      direction : output;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      function : "PAD&!INP_DIS";
    }
    pin ("IN_H") {
      direction : output;
      related_power_pin : VDDIO_Q;
      related_ground_pin : VSSD;
      function : "PAD&!INP_DIS";
    }
    pin ("INP_DIS") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00702235;
      rise_capacitance : 0.00715632;
      fall_capacitance : 0.00688838;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0283471;
      rise_capacitance : 0.0291413;
      fall_capacitance : 0.0275529;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0430487;
      rise_capacitance : 0.0440642;
      fall_capacitance : 0.0420332;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 2.038335;
      rise_capacitance : 2.04115;
      fall_capacitance : 2.03552;
      is_pad : true;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS";
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0";
        cell_rise (gopad_delay_3x4) {
          index_1 ("0.11861, 0.6860702, 1.29553");
          index_2 ("5, 12, 20, 30");
          values ("5.66256, 6.60707, 7.49686, 8.62796", \
            "5.76047, 6.70454, 7.59449, 8.73012", \
            "5.81686, 6.75692, 7.64701, 8.77803");
        }
        rise_transition (gopad_delay_3x4) {
          index_1 ("0.11861, 0.6860702, 1.29553");
          index_2 ("5, 12, 20, 30");
          values ("2.41377, 2.93953, 4.08691, 5.74375", \
            "2.41358, 2.93898, 4.08719, 5.74356", \
            "2.41411, 2.9393, 4.08672, 5.7445");
        }
        cell_fall (gopad_delay_3x4) {
          index_1 ("0.08190475, 0.3802713, 0.7097997");
          index_2 ("5, 12, 20, 30");
          values ("5.64621, 6.71751, 7.78811, 8.93005", \
            "5.76994, 6.84116, 7.91175, 9.05374", \
            "5.88899, 6.96047, 8.031, 9.17304");
        }
        fall_transition (gopad_delay_3x4) {
          index_1 ("0.08190475, 0.3802713, 0.7097997");
          index_2 ("5, 12, 20, 30");
          values ("1.96224, 3.05576, 4.10626, 4.97251", \
            "1.96221, 3.05578, 4.10631, 4.97256", \
            "1.96254, 3.05584, 4.10652, 4.97266");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS";
        sdf_cond : "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0";
        cell_rise (gopad_delay_3x4) {
          index_1 ("0.0645108, 0.363922, 0.689532");
          index_2 ("5, 12, 20, 30");
          values ("5.71413, 6.65913, 7.54402, 8.66686", \
            "5.85754, 6.80308, 7.68767, 8.80998", \
            "5.9604, 6.90534, 7.79032, 8.91319");
        }
        rise_transition (gopad_delay_3x4) {
          index_1 ("0.0645108, 0.363922, 0.689532");
          index_2 ("5, 12, 20, 30");
          values ("2.46523, 2.97008, 4.09141, 5.73435", \
            "2.46631, 2.97058, 4.09108, 5.73413", \
            "2.46542, 2.97006, 4.0914, 5.73418");
        }
        cell_fall (gopad_delay_3x4) {
          index_1 ("0.06450955, 0.363922, 0.689521");
          index_2 ("5, 12, 20, 30");
          values ("6.02481, 7.09833, 8.17258, 9.37768", \
            "6.16501, 7.23856, 8.31293, 9.51767", \
            "6.28086, 7.35432, 8.42911, 9.63372");
        }
        fall_transition (gopad_delay_3x4) {
          index_1 ("0.06450955, 0.363922, 0.689521");
          index_2 ("5, 12, 20, 30");
          values ("1.98499, 3.06632, 4.11851, 5.00411", \
            "1.9838, 3.06628, 4.11839, 5.00416", \
            "1.98488, 3.06625, 4.11854, 5.00419");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS";
        sdf_cond : "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0";
        cell_rise (gopad_delay_3x4) {
          index_1 ("0.07760498, 0.6484625, 1.26111");
          index_2 ("5, 12, 20, 30");
          values ("3.11488, 2.8978, 2.85899, 2.84183", \
            "3.22438, 3.01236, 2.9749, 2.96742", \
            "3.27792, 3.06278, 3.03943, 3.02393");
        }
        rise_transition (scalar) {
          values ("0");
        }
        cell_fall (gopad_delay_3x4) {
          index_1 ("0.07760402, 0.648464, 1.26111");
          index_2 ("5, 12, 20, 30");
          values ("2.75975, 2.58046, 2.53707, 2.51579", \
            "2.87078, 2.70214, 2.66201, 2.6424", \
            "2.92768, 2.75868, 2.71654, 2.69786");
        }
        fall_transition (scalar) {
          values ("0");
        }
      }
    }
    pin ("PAD_A_ESD_0_H") {
      direction : inout;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0175147;
      rise_capacitance : 0.0176899;
      fall_capacitance : 0.0173395;
    }
    pin ("TIE_HI_ESD") {
      direction : output;
    }
    pin ("TIE_LO_ESD") {
      direction : output;
    }
    pin ("VTRIP_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0074245;
      rise_capacitance : 0.00755644;
      fall_capacitance : 0.00729256;
    }
  }
}
