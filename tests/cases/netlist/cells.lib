library ("cases") {
  cell ("sky130_fd_sc_hd__inv_1") {
    pg_pin ("VGND") { pg_type : "primary_ground"; }
    pin ("A") { direction : "input"; capacitance : 0.0023; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    pin ("CLK") { direction : "input"; clock : "true"; }
    pin ("D") { direction : "input"; }
    pin ("RESET_B") { direction : "input"; }
    pin ("Q") { direction : "output"; }
  }
  cell ("sky130_fd_sc_hd__conb_1") {
    pin ("HI") { direction : "output"; }
    pin ("LO") { direction : "output"; }
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    pin ("A") { direction : "input"; }
    pin ("X") { direction : "output"; }
  }
}
