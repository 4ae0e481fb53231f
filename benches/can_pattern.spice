* 20-bit CAN pattern 01011111000001011001 (0 dominant, 2 V), after two recessive bits, 20 ns edges
* The pattern starts at tstart and runs at rate; both are set by the deck.
.param tbit={1/rate} tedge=20n tzero={tstart+2*tbit}
vpattern pattern 0 pwl(
+ 0 0 {tzero} 0 {tzero+tedge} 2
+ {tzero+tbit} 2 {tzero+tbit+tedge} 0
+ {tzero+2*tbit} 0 {tzero+2*tbit+tedge} 2
+ {tzero+3*tbit} 2 {tzero+3*tbit+tedge} 0
+ {tzero+8*tbit} 0 {tzero+8*tbit+tedge} 2
+ {tzero+13*tbit} 2 {tzero+13*tbit+tedge} 0
+ {tzero+14*tbit} 0 {tzero+14*tbit+tedge} 2
+ {tzero+15*tbit} 2 {tzero+15*tbit+tedge} 0
+ {tzero+17*tbit} 0 {tzero+17*tbit+tedge} 2
+ {tzero+19*tbit} 2 {tzero+19*tbit+tedge} 0)
