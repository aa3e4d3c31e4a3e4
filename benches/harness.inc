* The bench around the IP: the off-chip 1 uF output capacitor with its
* ESR {esr} in series, the 1.2 V reference, 5 uA into IBIAS, and the 100 kohm FAULT pull-up to 3.3 V.
* Included by every deck after its .param lines; the deck names the IP's instance and its VIN.
Cout VOUT cesr 1u
Resr cesr 0 {esr}
Vref VREF 0 1.2
Ibias 0 IBIAS 5u
Vpu PU 0 3.3
Rpu PU FAULT 100k
* the FAULT pin's own load: pad, trace and the MCU's input
Cfault FAULT 0 10p
