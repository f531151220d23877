.include rocco_analog.spice
.include rocco_seq_gates.spice

.subckt rocco vddc vdd vss clk32 rst_n en trim0 trim1 trim2 trim3 clk_out ready
XSEQ clk32 rst_n en en_a fastchg kick release ready vdd vss rocco_seq_gates
XANALOG vddc vdd vss trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
.ends rocco
