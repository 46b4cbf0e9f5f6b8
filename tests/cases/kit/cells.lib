library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__buf_1") {
        /* a brace in a comment } */
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.1");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.1");
                    values("0.1, 0.2", "0.3");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                when : "B";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.1");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.1");
                    values("0.5, 0.6", "0.7, 0.8");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__and2_1") {
    }
    cell ("sky130_fd_sc_hd__and2_1") {
    }
    cell ("sky130_fd_sc_hd__or2_1") {
        pin ("X") {
            direction : "output";
}
