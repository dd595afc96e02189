* npn13g2_dut: sign-off cell wrapper of the kit's npn13G2
* Ports c b e s, parameter nx selects the emitter count Nx (1 to 10).
.subckt npn13g2_dut c b e s nx=1
X1 c b e s npn13G2 Nx={nx}
.ends npn13g2_dut
