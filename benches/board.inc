* board: the output capacitor and the FAULT pull-up, included after a deck's parameters

* OUTPUT CAPACITOR, 1 UF WITH ITS ESR
Cout VOUT cesr 1u
Resr cesr 0 {esr}

* FAULT PULL-UP, 100 KOHM TO A 3.3 V RAIL OF ITS OWN
* Cfault is the pin's own load: pad, trace and the MCU's input.
Vpu PU 0 3.3
Rpu PU FAULT 100k
Cfault FAULT 0 10p
