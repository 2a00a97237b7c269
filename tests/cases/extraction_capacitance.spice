* A netlist as Magic writes it for a cell whose shield is tied outside it:
* the spiral's net p2 to the shield and to the substrate, the shield to the
* substrate, and another net to the substrate.
C0 p2 shield 26.4238f
C1 p2 VSUBS 12.1989f
C2 shield VSUBS 0.1842p
C3 bulk VSUBS 1f
