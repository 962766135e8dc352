* Wavzero core: start-up, loop, voltage stack, precharge and output filter

.subckt wavzero_core VDD VSS VREF VREFC PG NG
xstart VDD VSS PG NG ARM startup
xloop VDD VSS PG NG VREFC loop
xstack VDD VSS PG NG VREFC stack
xpre VDD VSS PG NG ARM VREFC VREF precharge
xfilt VREFC VREF VSS filter
.ends wavzero_core
