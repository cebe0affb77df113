# sky130_fd_io__top_gpiov2
namespace eval ::gopad::pads {}

set ::gopad::pads::gpiov2 {
    cell sky130_fd_io__top_gpiov2
    kit_prefix sky130_fd_io__top_gpiov2
    ports {
        AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0]
        ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N
        HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H
        PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA
        VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL
    }
    rails {
        VCCD     {voltage 1.8 pg_type primary_power}
        VCCHIB   {voltage 1.8 pg_type primary_power}
        VDDIO    {voltage 3.3 pg_type primary_power}
        VDDIO_Q  {voltage 3.3 pg_type primary_power}
        VDDA     {voltage 3.3 pg_type primary_power}
        VSWITCH  {voltage 3.3 pg_type primary_power}
        VSSD     {voltage 0   pg_type primary_ground}
        VSSIO    {voltage 0   pg_type primary_ground}
        VSSIO_Q  {voltage 0   pg_type primary_ground}
        VSSA     {voltage 0   pg_type primary_ground}
    }
    pins {
        OUT              {class data   direction input  rail VCCHIB  ground VSSD  value 0}
        OE_N             {class enable direction input  rail VCCHIB  ground VSSD  value 0}
        DM[2]            {class mode   direction input  rail VCCD    ground VSSD  value 1}
        DM[1]            {class mode   direction input  rail VCCD    ground VSSD  value 1}
        DM[0]            {class mode   direction input  rail VCCD    ground VSSD  value 0}
        SLOW             {class mode   direction input  rail VCCD    ground VSSD  value 0}
        INP_DIS          {class mode   direction input  rail VCCD    ground VSSD  value 0}
        IB_MODE_SEL      {class mode   direction input  rail VCCD    ground VSSD  value 0}
        VTRIP_SEL        {class mode   direction input  rail VCCD    ground VSSD  value 0}
        HLD_OVR          {class mode   direction input  rail VCCD    ground VSSD  value 0}
        ANALOG_EN        {class mode   direction input  rail VCCD    ground VSSD  value 0}
        ANALOG_SEL       {class mode   direction input  rail VCCD    ground VSSD  value 0}
        ANALOG_POL       {class mode   direction input  rail VCCD    ground VSSD  value 0}
        ENABLE_VDDIO     {class mode   direction input  rail VCCHIB  ground VSSD  value 1}
        HLD_H_N          {class mode_h direction input  rail VDDIO   ground VSSIO value 1}
        ENABLE_H         {class mode_h direction input  rail VDDIO   ground VSSIO value 1}
        ENABLE_INP_H     {class mode_h direction input  rail VDDIO   ground VSSIO value 0}
        ENABLE_VDDA_H    {class mode_h direction input  rail VDDA    ground VSSA  value 0}
        ENABLE_VSWITCH_H {class mode_h direction input  rail VSWITCH ground VSSA  value 0}
        PAD              {class pad    direction inout  rail VDDIO   ground VSSIO}
        IN               {class output direction output rail VCCHIB  ground VSSD  function {PAD&!INP_DIS}}
        IN_H             {class output direction output rail VDDIO_Q ground VSSD  function {PAD&!INP_DIS}}
        TIE_HI_ESD       {class analog direction output rail VDDIO   ground VSSIO}
        TIE_LO_ESD       {class analog direction output rail VDDIO   ground VSSIO}
        AMUXBUS_A        {class analog direction inout  rail VDDA    ground VSSA}
        AMUXBUS_B        {class analog direction inout  rail VDDA    ground VSSA}
        PAD_A_NOESD_H    {class analog direction inout  rail VDDIO   ground VSSIO}
        PAD_A_ESD_0_H    {class analog direction inout  rail VDDIO   ground VSSIO}
        PAD_A_ESD_1_H    {class analog direction inout  rail VDDIO   ground VSSIO}
    }
    mode {
        name push_pull_fast
        pins {DM[2] DM[1] DM[0] SLOW INP_DIS}
    }
}

# Pad description by short name
proc ::gopad::pads::load {name} {
    variable $name
    if {![info exists $name]} {
        set file [file join $::gopad::root pads $name.tcl]
        if {![file exists $file]} {
            error "no pad description '$name' (looked for $file)"
        }
        source $file
    }
    return [set $name]
}
