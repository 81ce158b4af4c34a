.subckt preamp inp inn outp outn ibias en vdd vss
.ends preamp
