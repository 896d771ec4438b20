.subckt decap vdd vss

* VDD DECOUPLING
* Without it the VDD and VSS bond wires ring against the blocks' few picofarads at about 5 GHz
* after every comparator and CLKC edge. 200 pF with the 2 nH of the two bond wires resonates
* at 250 MHz with a characteristic impedance of 3.2 ohm, so 1 ohm in series damps it to a Q
* near 3 and still keeps a 2 mA spike under 2 mV. PMOS gate is used because NMOS gate would
* leak about 130 uA a nanofarad at ff_cold. Ten sections of 20 pF behind 10 ohm each are
* lumped into one instance of each device for simulation speed.
xrdc gate vss vss rppd w=20u l=0.5u b=0 m=10                     $ 1 ohm
xmdc vdd gate vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=164        $ 200 pF, 0.016 mm2 of gate

.ends decap
