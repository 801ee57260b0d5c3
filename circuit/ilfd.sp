* InilockDivider top level

.subckt ilfd vdd vss inj ibias code0 code1 code2 tankp tankn outp outn
Xcore tankp tankn inj ibias ibuf code0 code1 code2 vdd vss ilfd_core
Xbuffer tankp tankn outp outn ibuf vdd vss ilfd_buffer
.ends ilfd
