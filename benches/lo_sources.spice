.param f_lo=915e6 period={1/f_lo} edge=30p

* lo phases: 25% pulses from 50 ohm, lo_k centred on k degrees
vlo0 lo0_source 0 pulse(0 {vdd} {period*7/8-edge/2} {edge} {edge} {period/4-edge} {period})
vlo90 lo90_source 0 pulse(0 {vdd} {period*9/8-edge/2} {edge} {edge} {period/4-edge} {period})
vlo180 lo180_source 0 pulse(0 {vdd} {period*11/8-edge/2} {edge} {edge} {period/4-edge} {period})
vlo270 lo270_source 0 pulse(0 {vdd} {period*13/8-edge/2} {edge} {edge} {period/4-edge} {period})
rlo0 lo0_source lo0 50
rlo90 lo90_source lo90 50
rlo180 lo180_source lo180 50
rlo270 lo270_source lo270 50
