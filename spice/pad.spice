* DQ pad with ESD

.subckt pad pad vdd vss
xesdlow vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=40 perim=84 $ two 1 um x 20 um stripes, clamps the pad to vss
xesdhigh pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=40 perim=84 $ two 1 um x 20 um stripes, clamps the pad to vdd
xmetal pad vss sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06 $ stands for the pad metal: 104 fF, which brings the block to 200 fF at 1.35 V and tt with the ESD diodes (passives bench)
.ends pad
