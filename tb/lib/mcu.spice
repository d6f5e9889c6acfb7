* mcu: the microcontroller as a load on VSTORE. Idle (no current) until PG is high, then
* 2 mA bursts with 2 ns edges: 2 ns rise, 8 ns flat, 2 ns fall every 0.5 us, i.e. 20 pC a burst,
* 40 uA mean and 40 mV a burst out of a 500 pF store.
* PG is read as the MCU's input would: high above half of VSTORE (smooth, 20 mV wide).
* Below 0.3 V the model draws nothing, so a collapsed store is never driven negative.
* CPIN: the MCU's input pin and its board trace on PG, 5 pF (design review M5: PG drives a pin,
* not an open node; a few pF is a typical low-power MCU's input and its pad).
.subckt mcu VSTORE PG GND ipk=2m period=0.5u
VB burst GND pulse(0 1 0 2n 2n 8n {period})
BI VSTORE GND I = {ipk} * v(burst) * 0.5*(1+tanh((v(PG,GND) - 0.5*v(VSTORE,GND))/0.01))
+ * 0.5*(1+tanh((v(VSTORE,GND) - 0.3)/0.02))
CPIN PG GND 5p
.ends mcu
