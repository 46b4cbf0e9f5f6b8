/* A small library for the net-load sum of ugram.crosscheck: inv_1 drives the net, and clkinv_8 has no fall_capacitance. */
library ("crosscheck_net") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") {
            direction : input;
            capacitance : 0.018;
            rise_capacitance : 0.0181;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") {
            direction : input;
            rise_capacitance : 0.0013;
            fall_capacitance : 0.0014;
        }
        pin ("TE_B") {
            rise_capacitance : 0.0032;
            fall_capacitance : 0.0032;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
        }
    }
}
