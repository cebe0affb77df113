/* Committed sample, generated: the capacitance and Liberty steps of ./gopad build --grid ci wrote it from the sources of commit f78a904 in the developers' working tree on 8 cores, 2026-12-22, over delay tables from an earlier run of the same delay decks. signoff's rebuilt check compares build/liberty/sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib with it. */
library ("sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30") {
  comment : "Written by gopad liberty from the results in build/results/gpiov2/tt_025C_1v80_3v30. Units and thresholds from the header of sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib (kit corner tt_tt_025C_1v80_3v30).";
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
  nom_temperature : 25;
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
  operating_conditions ("tt_025C_1v80_3v30") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80_3v30";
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
      capacitance : 0.0422736;
      rise_capacitance : 0.0428702;
      fall_capacitance : 0.041677;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.02372195;
      rise_capacitance : 0.0239031;
      fall_capacitance : 0.0235408;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.02731985;
      rise_capacitance : 0.0275106;
      fall_capacitance : 0.0271291;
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
        capacitance : 0.007157455;
        rise_capacitance : 0.00756461;
        fall_capacitance : 0.0067503;
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.00635172;
        rise_capacitance : 0.00697783;
        fall_capacitance : 0.00572561;
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.009727565;
        rise_capacitance : 0.0101269;
        fall_capacitance : 0.00932823;
      }
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0181729;
      rise_capacitance : 0.0188732;
      fall_capacitance : 0.0174726;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0116784;
      rise_capacitance : 0.0117655;
      fall_capacitance : 0.0115913;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0395947;
      rise_capacitance : 0.0396815;
      fall_capacitance : 0.0395079;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0634245;
      rise_capacitance : 0.0636654;
      fall_capacitance : 0.0631836;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.0330161;
      rise_capacitance : 0.0330652;
      fall_capacitance : 0.032967;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.006049;
      rise_capacitance : 0.00604521;
      fall_capacitance : 0.00605279;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00769425;
      rise_capacitance : 0.00805883;
      fall_capacitance : 0.00732967;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.005374335;
      rise_capacitance : 0.00547855;
      fall_capacitance : 0.00527012;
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
      capacitance : 0.00710147;
      rise_capacitance : 0.00751539;
      fall_capacitance : 0.00668755;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.02807185;
      rise_capacitance : 0.0290127;
      fall_capacitance : 0.027131;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0424444;
      rise_capacitance : 0.0435871;
      fall_capacitance : 0.0413017;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 2.023835;
      rise_capacitance : 2.02854;
      fall_capacitance : 2.01913;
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
          index_1 ("0.1306765, 0.7591298, 1.438463");
          index_2 ("5, 12, 20, 30");
          values ("4.37939, 5.01712, 5.59599, 6.27847", \
            "4.49745, 5.13493, 5.71244, 6.3939", \
            "4.56601, 5.20064, 5.78494, 6.46057");
        }
        rise_transition (gopad_delay_3x4) {
          index_1 ("0.1306765, 0.7591298, 1.438463");
          index_2 ("5, 12, 20, 30");
          values ("1.53186, 1.82229, 2.44852, 3.36177", \
            "1.53115, 1.82037, 2.44871, 3.36249", \
            "1.53076, 1.82175, 2.44922, 3.36265");
        }
        cell_fall (gopad_delay_3x4) {
          index_1 ("0.07357658, 0.3223295, 0.5866432");
          index_2 ("5, 12, 20, 30");
          values ("4.55922, 5.3699, 6.20723, 7.13228", \
            "4.69203, 5.50279, 6.34, 7.26512", \
            "4.83052, 5.64132, 6.47854, 7.40366");
        }
        fall_transition (gopad_delay_3x4) {
          index_1 ("0.07357658, 0.3223295, 0.5866432");
          index_2 ("5, 12, 20, 30");
          values ("1.44712, 2.27143, 3.15411, 3.81934", \
            "1.44707, 2.27161, 3.15408, 3.8198", \
            "1.44711, 2.27138, 3.15415, 3.81984");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS";
        sdf_cond : "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0";
        cell_rise (gopad_delay_3x4) {
          index_1 ("0.0596187, 0.30693, 0.572637");
          index_2 ("5, 12, 20, 30");
          values ("4.44144, 5.07942, 5.65655, 6.33249", \
            "4.58214, 5.22, 5.79734, 6.47336", \
            "4.70916, 5.3469, 5.92414, 6.60003");
        }
        rise_transition (gopad_delay_3x4) {
          index_1 ("0.0596187, 0.30693, 0.572637");
          index_2 ("5, 12, 20, 30");
          values ("1.59372, 1.84658, 2.45986, 3.36709", \
            "1.5924, 1.84614, 2.45977, 3.36733", \
            "1.59279, 1.84634, 2.46012, 3.367");
        }
        cell_fall (gopad_delay_3x4) {
          index_1 ("0.0596187, 0.30693, 0.572637");
          index_2 ("5, 12, 20, 30");
          values ("4.83781, 5.64933, 6.48648, 7.41441", \
            "4.98517, 5.7966, 6.6338, 7.56185", \
            "5.1196, 5.93107, 6.76827, 7.69687");
        }
        fall_transition (gopad_delay_3x4) {
          index_1 ("0.0596187, 0.30693, 0.572637");
          index_2 ("5, 12, 20, 30");
          values ("1.46458, 2.27952, 3.16356, 3.83247", \
            "1.4636, 2.27861, 3.16329, 3.83245", \
            "1.46461, 2.27958, 3.16374, 3.83262");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS";
        sdf_cond : "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0";
        cell_rise (gopad_delay_3x4) {
          index_1 ("0.0818955, 0.719613, 1.400348");
          index_2 ("5, 12, 20, 30");
          values ("2.54417, 2.3408, 2.31475, 2.30329", \
            "2.61244, 2.48564, 2.46366, 2.45269", \
            "2.66871, 2.53581, 2.53596, 2.52546");
        }
        rise_transition (scalar) {
          values ("0");
        }
        cell_fall (gopad_delay_3x4) {
          index_1 ("0.08189545, 0.7196095, 1.400355");
          index_2 ("5, 12, 20, 30");
          values ("2.2669, 2.12776, 2.09578, 2.0803", \
            "2.42142, 2.28065, 2.24866, 2.23316", \
            "2.45878, 2.34406, 2.31476, 2.30112");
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
      capacitance : 0.01756655;
      rise_capacitance : 0.0179739;
      fall_capacitance : 0.0171592;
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
      capacitance : 0.007501085;
      rise_capacitance : 0.00790828;
      fall_capacitance : 0.00709389;
    }
  }
}
