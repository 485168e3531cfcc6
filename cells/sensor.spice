.subckt sensor sensor dump sref vss

* SENSING PAIR
* Four Nx=1 kit cells a side in common centroid, each its own instance so that it draws its own
* mismatch. Self-heating is on (the kit's default), as the extracted cells simulate it. At 3 uW it
* moves the trimmed reading by about 0.02 C.
XQsensor1 sensor sensor sref vss npn13G2 Nx=1 ; four in parallel keep 3 Iu RE near 30 uV
XQsensor2 sensor sensor sref vss npn13G2 Nx=1
XQsensor3 sensor sensor sref vss npn13G2 Nx=1
XQsensor4 sensor sensor sref vss npn13G2 Nx=1
XQdump1 dump dump vss vss npn13G2 Nx=1 ; matches the sensor
XQdump2 dump dump vss vss npn13G2 Nx=1
XQdump3 dump dump vss vss npn13G2 Nx=1
XQdump4 dump dump vss vss npn13G2 Nx=1

* CURVATURE CORRECTION
* Folded into 40 stripes to fit the cell. The four Nx=1 devices curve within 0.001 C of one Nx=4,
* so Rx keeps its resistance.
XRx sensor dump vss rppd w=0.5u l=29.15u b=39 ; 606 kOhm, leaves under 0.04 C of curvature after the 27 C trim
.ends sensor
