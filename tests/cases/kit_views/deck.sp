* a deck that names three kit cells, one in capitals
xdrive a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
xload b vss vss vdd vdd c SKY130_FD_SC_HD__INV_2
xflop clk b vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
