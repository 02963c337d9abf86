# THURA control output loads

# Pin capacitance in fF of the thura_core input behind each control output, charge over
# swing from benches/pin_caps.sp (make pin-caps) with the column extracted, the larger of
# rise and fall. The slow library takes the largest figure of ss_cold, sf_cold and fs_hot,
# typ that of tt, and fast that of ff_hot.
# Every d_q bit drives one write driver, which d0 stands for.
set pin_load_fF(typ)  {a_q[3] 1.93 a_q[2] 1.96 a_q[1] 1.93 a_q[0] 1.96 d_q 8.14 wlen 4.02 rwlen 4.02 wen 8.01 pre_n 1.94 slp 1.59 len 8.02}
set pin_load_fF(slow) {a_q[3] 1.93 a_q[2] 1.94 a_q[1] 1.93 a_q[0] 1.94 d_q 8.07 wlen 4.00 rwlen 4.00 wen 7.96 pre_n 1.92 slp 1.56 len 7.97}
set pin_load_fF(fast) {a_q[3] 2.06 a_q[2] 2.09 a_q[1] 2.06 a_q[0] 2.09 d_q 8.41 wlen 4.24 rwlen 4.24 wen 8.33 pre_n 2.05 slp 1.72 len 8.40}

# Load each output port with its own pin
# rwlen and len leave the control on one net, as do wlen and wen, so that net carries both pins.
proc set_pin_loads {library} {
    global pin_load_fF
    if {![info exists pin_load_fF($library)]} {
        error "control_loads: no pin loads for library $library"
    }
    foreach {port load} $pin_load_fF($library) {
        if {$port eq "d_q"} {
            set ports [get_ports {d_q[*]}]
        } else {
            set ports [get_ports $port]
        }
        set_load $load $ports
        puts "control_loads: $port $load fF ($library)"
    }
}
