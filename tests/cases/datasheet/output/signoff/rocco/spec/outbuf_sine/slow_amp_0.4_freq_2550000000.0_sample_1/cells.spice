* cells of the outbuf_sine bench, case of the datasheet tests
.subckt rocco_outbuf dp dn
.ends
