library ("sky130_fd_sc_hd__ss_100C_1v60") {
}
