* Generated from rtl/rocco_seq.sv by scripts/synth_seq.ys and scripts/gates_to_spice.py; do not edit
.subckt rocco_seq_gates clk32 rst_n en en_a fastchg kick release_clk ready vdd vss
X051 014 count_3 vdd vss sg13g2_inv_1
X052 015 en_sync vdd vss sg13g2_inv_1
X053 016 state_1 vdd vss sg13g2_inv_1
X054 017 count_1 count_0 count_2 vdd vss sg13g2_nor3_1
X055 018 count_1 count_0 count_2 count_3 vdd vss sg13g2_nor4_1
X056 019 count_1 count_0 count_2 count_3 vdd vss sg13g2_or4_1
X057 020 state_3 state_2 vdd vss sg13g2_nor2_1
X058 021 state_5 010 020 vdd vss sg13g2_nand3b_1
X059 013 state_4 018 021 015 vdd vss sg13g2_a22oi_1
X060 011 en_sync en_meta en 010 vdd vss sg13g2_or4_1
X061 022 en_sync state_3 018 vdd vss sg13g2_nand3_1
X062 023 en_sync state_2 019 vdd vss sg13g2_nand3_1
X063 005 022 023 vdd vss sg13g2_nand2_1
X064 024 005 vdd vss sg13g2_inv_1
X065 025 015 010 vdd vss sg13g2_nor2_1
X066 026 010 en_sync vdd vss sg13g2_nand2b_1
X067 027 en_sync state_3 019 vdd vss sg13g2_nand3_1
X068 006 026 027 vdd vss sg13g2_nand2_1
X069 028 en_sync state_1 vdd vss sg13g2_nor2b_1
X070 029 state_4 019 state_1 vdd vss sg13g2_a21oi_1
X071 030 state_4 019 028 vdd vss sg13g2_a21oi_1
X072 007 030 vdd vss sg13g2_inv_1
X073 031 en_sync state_5 019 vdd vss sg13g2_nand3_1
X074 032 en_sync state_2 vdd vss sg13g2_nand2_1
X075 008 019 032 031 vdd vss sg13g2_o21ai_1
X076 033 026 027 030 vdd vss sg13g2_nand3_1
X077 034 en_sync state_5 018 vdd vss sg13g2_nand3_1
X078 035 029 034 vdd vss sg13g2_nand2_1
X079 036 035 vdd vss sg13g2_inv_1
X080 037 005 008 035 vdd vss sg13g2_nor3_1
X081 038 005 008 033 035 vdd vss sg13g2_nor4_1
X082 000 038 vdd vss sg13g2_inv_1
X083 039 count_1 count_0 count_2 vdd vss sg13g2_o21ai_1
X084 040 017 039 vdd vss sg13g2_nor2b_1
X085 041 018 032 vdd vss sg13g2_nand2_1
X086 042 state_1 010 020 vdd vss sg13g2_nand3_1
X087 043 en_sync 042 041 vdd vss sg13g2_o21ai_1
X088 044 040 043 026 vdd vss sg13g2_o21ai_1
X089 count_next_2 038 044 vdd vss sg13g2_nor2b_1
X090 045 count_1 count_0 vdd vss sg13g2_xor2_1
X091 046 043 045 026 vdd vss sg13g2_o21ai_1
X092 count_next_1 038 046 vdd vss sg13g2_nor2b_1
X093 047 018 032 count_0 vdd vss sg13g2_a21oi_1
X094 048 025 028 047 vdd vss sg13g2_nor3_1
X095 count_next_0 038 048 vdd vss sg13g2_nor2_1
X096 004 015 016 034 vdd vss sg13g2_o21ai_1
X097 001 033 037 vdd vss sg13g2_and2_1
X098 049 016 025 028 010 vdd vss sg13g2_a22oi_1
X099 050 049 020 vdd vss sg13g2_nor2b_1
X100 count_next_3 014 017 038 050 vdd vss sg13g2_nor4_1
X101 003 005 008 033 036 vdd vss sg13g2_nor4_1
X102 002 024 008 033 035 vdd vss sg13g2_nor4_1
X103 012 009 en clk32 vdd vss sg13g2_o21ai_1
X104 gated_clk 012 vdd vss sg13g2_inv_1
X105 010 gated_clk 013 rst_n vdd vss sg13g2_dfrbpq_1
X106 state_1 gated_clk 004 rst_n vdd vss sg13g2_dfrbpq_1
X107 state_2 gated_clk 005 rst_n vdd vss sg13g2_dfrbpq_1
X108 state_3 gated_clk 006 rst_n vdd vss sg13g2_dfrbpq_1
X109 state_4 gated_clk 007 rst_n vdd vss sg13g2_dfrbpq_1
X110 state_5 gated_clk 008 rst_n vdd vss sg13g2_dfrbpq_1
X111 009 012 011 rst_n vdd vss sg13g2_dfrbpq_1
X112 en_meta gated_clk en rst_n vdd vss sg13g2_dfrbpq_1
X113 en_sync gated_clk en_meta rst_n vdd vss sg13g2_dfrbpq_1
X114 count_0 gated_clk count_next_0 rst_n vdd vss sg13g2_dfrbpq_1
X115 count_1 gated_clk count_next_1 rst_n vdd vss sg13g2_dfrbpq_1
X116 count_2 gated_clk count_next_2 rst_n vdd vss sg13g2_dfrbpq_1
X117 count_3 gated_clk count_next_3 rst_n vdd vss sg13g2_dfrbpq_1
X118 en_a gated_clk 000 rst_n vdd vss sg13g2_dfrbpq_1
X119 fastchg gated_clk 001 rst_n vdd vss sg13g2_dfrbpq_1
X120 kick gated_clk 002 rst_n vdd vss sg13g2_dfrbpq_1
X121 ready gated_clk 003 rst_n vdd vss sg13g2_dfrbpq_1
X122 release_clk ready vdd vss sg13g2_buf_1
.ends rocco_seq_gates
