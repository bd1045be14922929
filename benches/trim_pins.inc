* TRIM PINS
* the code is one parameter, and its bits drive TRIM0..2 at VDD levels; the deck sets the code, so a
* deck that forgets it stops on an undefined parameter rather than running at a default
.param b2={floor(code/4)}
.param b1={floor((code - 4*b2)/2)}
.param b0={code - 4*b2 - 2*b1}
Vtr0 trim0 0 {vdd*b0}
Vtr1 trim1 0 {vdd*b1}
Vtr2 trim2 0 {vdd*b2}
