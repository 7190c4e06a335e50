* idle half-bridge on the board, MODE low

rmode mode 0 1k
.include half_bridge.inc
