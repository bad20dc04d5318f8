# VCMA pulled down by the resets

In the first chain runs at tt VCMA sagged from 0.60 V to about 0.55 V, with a startup dip to 0.41 V. At
readout the joined bank shares its charge with the XIP node, so after the bottom plates drop back the
top plates end a few millivolts below VCMA, and every reset draws that charge back from VCMA (about
40 uA in all). The 2 kohm divider turned that into tens of millivolts.

The divider was cut to 600 ohm (0.5 mA), which left about 35 mV of sag at tt and 94 mV at ss_cold (qpsk, signoff sim), and then to 400 ohm (0.75 mA). The
drains follow VCMA through the CMFB, so the sag shifts the common mode only. A buffered VCMA, or a reset
level taken from a replica of the joined node, would remove it.

The second array cut (doc/array.md) resets the banks to the array's own VREF, so VCMA no longer takes any
reset charge and is a plain divider again (doc/notes/bias-reference-buffers.md).
