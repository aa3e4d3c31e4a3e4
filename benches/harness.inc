* harness: the board around the IP, included after a deck's parameters
.include board.inc

* REFERENCE AND BIAS
Vref VREF 0 1.2
Ibias 0 IBIAS 5u
