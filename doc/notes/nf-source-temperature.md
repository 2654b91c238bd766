# Noise figure read high with temp= on the source resistor

The nf bench first set the 50 ohm source resistor to 290 K with the instance parameter temp=16.85. ngspice 45 then takes the noise temperature as the instance temperature plus tnom in Celsius (317 K at tnom 27 C), so NF read about 0.25 dB high (2.06 dB against 1.80 dB at typical).

Fix: the bench reads the circuit temperature from a behavioural source after the operating point and sets the resistor's dtemp to 16.85 C minus it. A lone resistor at 125 C gave exactly sqrt(4 k 290 K 50 ohm) that way.
