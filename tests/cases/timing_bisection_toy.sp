toy sample and hold in place of the timing block, for the setup and hold bisection
* Two ideal switches sample a1 and a2 onto capacitors until ctl falls, OPEN after
* the clock's half-supply point at 15.05 ns. A written test input, not a circuit of
* the macro.
.csparam half=0.66
.csparam supply=1.32
vclk clk 0 pwl(0 0 5n 0 5.1n 1.32 10n 1.32 10.1n 0 15n 0 15.1n 1.32)
vsetup a1 0 pulse(0 1.32 1u 100p 100p 1u 2u)
vhold a2 0 pulse(1.32 0 1u 100p 100p 1u 2u)
vctl ctl 0 pwl(0 CLOSED OPEN_AT CLOSED OPEN_END 0)
s1 a1 la1 ctl 0 swmod
s2 a2 la2 ctl 0 swmod
c1 la1 0 1p
c2 la2 0 1p
.model swmod sw vt=0.66 vh=0 ron=1 roff=1e12
