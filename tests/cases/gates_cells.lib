library ("gates_cells") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
}
