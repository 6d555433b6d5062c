# Reference design failures

## Pull-up current of the start-up leg

The first pull-up was a single PMOS of W 1 um, L 60 um with its gate on NB. Once the core ran it still drew 350 nA at tt, more than the core. A diode-connected PMOS of the same size in series (Mdrop) lowers its gate drive and the current to 18 nA at tt and 68 nA at ff_hot, and the leg still starts the core at every corner.

## Injection leakage at ff_hot

The long lv NMOS has a threshold near zero at ff_hot, so an injection device with its source at VSS and its gate at VSS would leak a noticeable share of the unit current. Minject takes its source at NB, which reverse biases it by NB once the core runs, and its leakage is 0.3 nA at ff_hot.
