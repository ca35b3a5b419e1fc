* a deck with no kit cell
m1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
