* XI start for the resonant benches

* XI settles through 200 kohm and the pin capacitance in about 4 us, longer
* than a search run, and its drift couples into the gates and the detector.
* Each transient therefore starts XI at the XO average of the run before,
* which is where the running oscillator centres it.
.param xi0=0.5
.ic v(xi)={xi0}
