* Wavzero: core, test buffer, test mux and the four control level shifters

.include wavzero_core.spice

.subckt wavzero VDD VSS VDDD VREF TEST EN_BUF SEL_V EN_IMIR SEL_I
xcore VDD VSS VREF VREFC PG wavzero_core

* LEVEL SHIFTERS
xls_buf VDD VSS VDDD EN_BUF en_buf en_buf_b lshift
xls_selv VDD VSS VDDD SEL_V sel_v sel_v_b lshift
xls_imir VDD VSS VDDD EN_IMIR en_imir en_imir_b lshift
xls_seli VDD VSS VDDD SEL_I sel_i sel_i_b lshift

* TEST PATH
xbuf VDD VSS PG VREF buf en_buf en_buf_b tbuf
xmux VDD VSS PG buf TEST sel_v sel_v_b en_imir en_imir_b sel_i sel_i_b tmux
.ends wavzero
