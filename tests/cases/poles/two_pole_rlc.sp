* KEPT two-pole check: series R-L into 1 pF
* V(out) / V(in) = 1 / (1 + b1 s + b2 s^2) with R = b1 / C and L = b2 / C

.param cap=1p

* Point a: zeta = 0.1, step with a rise of 1e-4 b1
.param b2a=1e-20
.param b1a={2 * 0.1 * sqrt(b2a)}
.param rampa={1e-4 * b1a}

* Point b: zeta = 0.3, ramp of 3 b1
.param b2b=1e-20
.param b1b={2 * 0.3 * sqrt(b2b)}
.param rampb={3 * b1b}

* Hand the values to the control block
.csparam b1a={b1a}
.csparam b2a={b2a}
.csparam rampa={rampa}
.csparam b1b={b1b}
.csparam b2b={b2b}
.csparam rampb={rampb}

va ina 0 pwl(0 0 {rampa} 1)
ra ina mida {b1a / cap}
la mida outa {b2a / cap}
ca outa 0 {cap}

vb inb 0 pwl(0 0 {rampb} 1)
rb inb midb {b1b / cap}
lb midb outb {b2b / cap}
cb outb 0 {cap}

.control
* Run 1.5 ns in steps of 1/4000 of the run
tran 0.375p 1.5n 0 0.375p

* Point a, with the later 50% crossings after the first overshoot
meas tran in_a50 when v(ina)=0.5 rise=1
meas tran a50 when v(outa)=0.5 rise=1
meas tran a90 when v(outa)=0.9 rise=1
meas tran a50_fall when v(outa)=0.5 fall=1
meas tran a50_second when v(outa)=0.5 rise=2
meas tran a_peak max v(outa) from=0 to=0.5n

* Point b
meas tran in_b50 when v(inb)=0.5 rise=1
meas tran b50 when v(outb)=0.5 rise=1
meas tran b90 when v(outb)=0.9 rise=1

echo "KEPT_POLES b1a=$&b1a b2a=$&b2a rampa=$&rampa in_a50=$&in_a50 a50=$&a50 a90=$&a90 a50_fall=$&a50_fall a50_second=$&a50_second a_peak=$&a_peak"
echo "KEPT_POLES b1b=$&b1b b2b=$&b2b rampb=$&rampb in_b50=$&in_b50 b50=$&b50 b90=$&b90"
quit
.endc
.end
