* a native device at L 0.95 um, past the kit's last bin (0.908 um)
.subckt native_long D G S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt w=4 l=0.95
.ends native_long
