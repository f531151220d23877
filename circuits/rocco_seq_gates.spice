* Generated from rtl/rocco_seq.sv by scripts/synth_seq.ys and scripts/gates_to_spice.py; do not edit
.subckt rocco_seq_gates clk32 rst_n en en_a fastchg kick release_clk ready vdd vss
X048 014 en_sync vdd vss sg13g2_inv_1
X049 015 count_2 vdd vss sg13g2_inv_1
X050 016 count_3 vdd vss sg13g2_inv_1
X051 017 010 vdd vss sg13g2_inv_1
X052 018 count_1 count_0 vdd vss sg13g2_nor2_1
X053 019 count_1 count_0 count_2 count_3 vdd vss sg13g2_nor4_1
X054 020 count_1 count_0 count_2 count_3 vdd vss sg13g2_or4_1
X055 021 state_2 state_3 017 vdd vss sg13g2_or3_1
X056 022 state_5 021 vdd vss sg13g2_or2_1
X057 013 state_4 019 022 014 vdd vss sg13g2_a22oi_1
X058 023 en_sync 010 vdd vss sg13g2_nor2_1
X059 011 en_meta 023 vdd vss sg13g2_nand2b_1
X060 024 en_sync 017 vdd vss sg13g2_nand2_1
X061 025 count_1 count_0 vdd vss sg13g2_xor2_1
X062 026 014 state_1 vdd vss sg13g2_nand2_1
X063 027 en_sync state_2 vdd vss sg13g2_nand2_1
X064 028 019 027 vdd vss sg13g2_nand2_1
X065 029 021 026 028 vdd vss sg13g2_o21ai_1
X066 count_next_1 025 029 024 vdd vss sg13g2_o21ai_1
X067 030 count_0 028 vdd vss sg13g2_nand2b_1
X068 count_next_0 024 026 030 vdd vss sg13g2_nand3_1
X069 031 state_4 020 vdd vss sg13g2_nand2_1
X070 007 026 031 vdd vss sg13g2_nand2_1
X071 032 en_sync state_5 020 vdd vss sg13g2_nand3_1
X072 033 020 027 vdd vss sg13g2_or2_1
X073 008 032 033 vdd vss sg13g2_nand2_1
X074 034 en_sync state_3 020 vdd vss sg13g2_nand3_1
X075 006 024 034 vdd vss sg13g2_nand2_1
X076 035 en_sync state_3 019 vdd vss sg13g2_nand3_1
X077 036 en_sync state_2 020 vdd vss sg13g2_nand3_1
X078 037 035 036 vdd vss sg13g2_and2_1
X079 005 037 vdd vss sg13g2_inv_1
X080 038 en_sync state_1 vdd vss sg13g2_nand2_1
X081 039 en_sync state_5 019 vdd vss sg13g2_nand3_1
X082 004 038 039 vdd vss sg13g2_nand2_1
X083 040 024 026 031 034 vdd vss sg13g2_and4_1
X084 041 state_4 020 state_1 vdd vss sg13g2_a21oi_1
X085 042 039 041 vdd vss sg13g2_and2_1
X086 043 032 033 035 036 vdd vss sg13g2_nand4_1
X087 003 007 006 042 043 vdd vss sg13g2_nor4_1
X088 044 032 033 039 041 vdd vss sg13g2_nand4_1
X089 000 007 006 005 044 vdd vss sg13g2_or4_1
X090 002 007 006 037 044 vdd vss sg13g2_nor4_1
X091 045 count_2 018 vdd vss sg13g2_xnor2_1
X092 count_next_2 029 045 024 vdd vss sg13g2_o21ai_1
X093 046 state_1 017 vdd vss sg13g2_nor2_1
X094 047 state_2 state_3 023 046 vdd vss sg13g2_nor4_1
X095 count_next_3 015 018 038 047 016 vdd vss sg13g2_a221oi_1
X096 001 005 040 044 vdd vss sg13g2_nor3_1
X097 012 009 en clk32 vdd vss sg13g2_o21ai_1
X098 gated_clk 012 vdd vss sg13g2_inv_1
X099 010 gated_clk 013 rst_n vdd vss sg13g2_dfrbpq_1
X100 state_1 gated_clk 004 rst_n vdd vss sg13g2_dfrbpq_1
X101 state_2 gated_clk 005 rst_n vdd vss sg13g2_dfrbpq_1
X102 state_3 gated_clk 006 rst_n vdd vss sg13g2_dfrbpq_1
X103 state_4 gated_clk 007 rst_n vdd vss sg13g2_dfrbpq_1
X104 state_5 gated_clk 008 rst_n vdd vss sg13g2_dfrbpq_1
X105 009 012 011 rst_n vdd vss sg13g2_dfrbpq_1
X106 en_meta gated_clk en rst_n vdd vss sg13g2_dfrbpq_1
X107 en_sync gated_clk en_meta rst_n vdd vss sg13g2_dfrbpq_1
X108 count_0 gated_clk count_next_0 rst_n vdd vss sg13g2_dfrbpq_1
X109 count_1 gated_clk count_next_1 rst_n vdd vss sg13g2_dfrbpq_1
X110 count_2 gated_clk count_next_2 rst_n vdd vss sg13g2_dfrbpq_1
X111 count_3 gated_clk count_next_3 rst_n vdd vss sg13g2_dfrbpq_1
X112 en_a gated_clk 000 rst_n vdd vss sg13g2_dfrbpq_1
X113 fastchg gated_clk 001 rst_n vdd vss sg13g2_dfrbpq_1
X114 kick gated_clk 002 rst_n vdd vss sg13g2_dfrbpq_1
X115 ready gated_clk 003 rst_n vdd vss sg13g2_dfrbpq_1
X116 release_clk ready vdd vss sg13g2_buf_1
.ends rocco_seq_gates
