* balanced half-bridge on the board, Rs = Rr = 22 kohm, with 5 pF on BRG

rbridge_s btop brg 22k
rbridge_r brg 0 22k
cbrg brg 0 5p
