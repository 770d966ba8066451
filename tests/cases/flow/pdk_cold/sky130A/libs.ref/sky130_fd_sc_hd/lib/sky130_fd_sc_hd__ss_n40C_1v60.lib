library ("sky130_fd_sc_hd__ss_n40C_1v60") {
}
