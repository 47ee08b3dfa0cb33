* a high level on s steers the cell into the summing node
vs0 s0 0 0
xdump0 DW0 s0 VDDD 0 sg13g2_buf_2
xsum0 SW0 s0 VDDD 0 sg13g2_inv_2
vs1 s1 0 0
xdump1 DW1 s1 VDDD 0 sg13g2_buf_2
xsum1 SW1 s1 VDDD 0 sg13g2_inv_2
vs2 s2 0 0
xdump2 DW2 s2 VDDD 0 sg13g2_buf_2
xsum2 SW2 s2 VDDD 0 sg13g2_inv_2
vs3 s3 0 0
xdump3 DW3 s3 VDDD 0 sg13g2_buf_2
xsum3 SW3 s3 VDDD 0 sg13g2_inv_2
vs4 s4 0 0
xdump4 DW4 s4 VDDD 0 sg13g2_buf_2
xsum4 SW4 s4 VDDD 0 sg13g2_inv_2
vs5 s5 0 0
xdump5 DW5 s5 VDDD 0 sg13g2_buf_2
xsum5 SW5 s5 VDDD 0 sg13g2_inv_2
vs6 s6 0 0
xdump6 DW6 s6 VDDD 0 sg13g2_buf_2
xsum6 SW6 s6 VDDD 0 sg13g2_inv_2
vs7 s7 0 0
xdump7 DW7 s7 VDDD 0 sg13g2_buf_2
xsum7 SW7 s7 VDDD 0 sg13g2_inv_2
vs8 s8 0 0
xdump8 DW8 s8 VDDD 0 sg13g2_buf_2
xsum8 SW8 s8 VDDD 0 sg13g2_inv_2
vs9 s9 0 0
xdump9 DW9 s9 VDDD 0 sg13g2_buf_2
xsum9 SW9 s9 VDDD 0 sg13g2_inv_2
vs10 s10 0 0
xdump10 DW10 s10 VDDD 0 sg13g2_buf_2
xsum10 SW10 s10 VDDD 0 sg13g2_inv_2
vs11 s11 0 0
xdump11 DW11 s11 VDDD 0 sg13g2_buf_2
xsum11 SW11 s11 VDDD 0 sg13g2_inv_2
vs12 s12 0 0
xdump12 DW12 s12 VDDD 0 sg13g2_buf_2
xsum12 SW12 s12 VDDD 0 sg13g2_inv_2
vs13 s13 0 0
xdump13 DW13 s13 VDDD 0 sg13g2_buf_2
xsum13 SW13 s13 VDDD 0 sg13g2_inv_2
vs14 s14 0 0
xdump14 DW14 s14 VDDD 0 sg13g2_buf_2
xsum14 SW14 s14 VDDD 0 sg13g2_inv_2
vs15 s15 0 0
xdump15 DW15 s15 VDDD 0 sg13g2_buf_2
xsum15 SW15 s15 VDDD 0 sg13g2_inv_2
vs16 s16 0 0
xdump16 DW16 s16 VDDD 0 sg13g2_buf_2
xsum16 SW16 s16 VDDD 0 sg13g2_inv_2
vs17 s17 0 0
xdump17 DW17 s17 VDDD 0 sg13g2_buf_2
xsum17 SW17 s17 VDDD 0 sg13g2_inv_2
vs18 s18 0 0
xdump18 DW18 s18 VDDD 0 sg13g2_buf_2
xsum18 SW18 s18 VDDD 0 sg13g2_inv_2
