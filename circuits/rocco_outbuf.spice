.subckt rocco_outbuf dp dn clk_out en_a en_d release vdd vss
.ends rocco_outbuf
