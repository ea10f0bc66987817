top: the analog top, which holds the drawn core
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xload lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.end
