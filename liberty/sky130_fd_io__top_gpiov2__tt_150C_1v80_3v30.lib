/* Committed sample, generated: the capacitance and Liberty steps of ./gopad build --grid ci wrote it from the sources of commit f78a904 in the developers' working tree on 8 cores, 2026-12-22, over delay tables from an earlier run of the same delay decks. signoff's rebuilt check compares build/liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib with it. */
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
      capacitance : 0.04256885;
      rise_capacitance : 0.0431093;
      fall_capacitance : 0.0420284;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0238762;
      rise_capacitance : 0.0240054;
      fall_capacitance : 0.023747;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.02746255;
      rise_capacitance : 0.0276211;
      fall_capacitance : 0.027304;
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
        capacitance : 0.0071375;
        rise_capacitance : 0.00737203;
        fall_capacitance : 0.00690297;
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.006396335;
        rise_capacitance : 0.00692061;
        fall_capacitance : 0.00587206;
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.00977245;
        rise_capacitance : 0.0100691;
        fall_capacitance : 0.0094758;
      }
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0183993;
      rise_capacitance : 0.0191444;
      fall_capacitance : 0.0176542;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.01185385;
      rise_capacitance : 0.0119355;
      fall_capacitance : 0.0117722;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.03964925;
      rise_capacitance : 0.0397318;
      fall_capacitance : 0.0395667;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.06391885;
      rise_capacitance : 0.0641561;
      fall_capacitance : 0.0636816;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.03296665;
      rise_capacitance : 0.0329939;
      fall_capacitance : 0.0329394;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.00609638;
      rise_capacitance : 0.0060867;
      fall_capacitance : 0.00610606;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00767881;
      rise_capacitance : 0.00788056;
      fall_capacitance : 0.00747706;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.005504895;
      rise_capacitance : 0.00560539;
      fall_capacitance : 0.0054044;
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
      capacitance : 0.007088595;
      rise_capacitance : 0.00733615;
      fall_capacitance : 0.00684104;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0285155;
      rise_capacitance : 0.0293665;
      fall_capacitance : 0.0276645;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0431608;
      rise_capacitance : 0.0440594;
      fall_capacitance : 0.0422622;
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
      capacitance : 0.0176763;
      rise_capacitance : 0.0180294;
      fall_capacitance : 0.0173232;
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
      capacitance : 0.007491005;
      rise_capacitance : 0.00773539;
      fall_capacitance : 0.00724662;
    }
  }
}
