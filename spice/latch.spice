.subckt latch inp inn clk en outp outn vdd vss
.ends latch
