# VREF above its replica

The first VREF follower sat at 0.138 V at tt against its replica's 0.100 V drop (array bench, scratch run
at tt). The replica current came out at 14.5 uA rather than 12.5 uA, and the follower, with its drain at
VDD, needs about 25 mV less VGS than the diode-connected replica at 0.44 V, by DIBL, even at l = 0.5 um.

The replica resistor now drops 75 mV, which puts VREF at 0.101 V at ss_cold, 0.110 V at tt and ff_cold and
0.112 V at ss_hot (operating points of the array bench).
