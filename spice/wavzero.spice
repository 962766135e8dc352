* Wavzero: core, test buffer, test mux and the four control level shifters

.subckt wavzero VDD VSS VDDD VREF TEST EN_BUF SEL_V EN_IMIR SEL_I
xcore VDD VSS VREF VREFC PG NG wavzero_core

* LEVEL SHIFTERS
* They take their inputs' levels alone, so nothing at this level uses VDDD.
* SPICE names are not case sensitive, so the VDD-domain copies carry an _h suffix
xls_buf VDD VSS PG EN_BUF en_buf_h en_buf_hb lshift
xls_selv VDD VSS PG SEL_V sel_v_h sel_v_hb lshift
xls_imir VDD VSS PG EN_IMIR en_imir_h en_imir_hb lshift
xls_seli VDD VSS PG SEL_I sel_i_h sel_i_hb lshift

* TEST PATH
xbuf VDD VSS PG VREF buf en_buf_h en_buf_hb tbuf
xmux VDD VSS NG buf TEST sel_v_h sel_v_hb en_imir_h en_imir_hb sel_i_h sel_i_hb tmux

* estimated wire loads between the blocks
cw_pg PG VSS 30f
cw_ng NG VSS 20f
cw_buf buf VSS 20f
cw_en_buf en_buf_h VSS 5f
cw_en_bufb en_buf_hb VSS 5f
cw_sel_v sel_v_h VSS 5f
cw_sel_vb sel_v_hb VSS 5f
cw_en_imir en_imir_h VSS 5f
cw_en_imirb en_imir_hb VSS 5f
cw_sel_i sel_i_h VSS 5f
cw_sel_ib sel_i_hb VSS 5f
.ends wavzero
