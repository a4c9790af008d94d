# Arming latch
chtype -set sky130_fd_sc_hd__dlrtn_1 t:reset_latch
