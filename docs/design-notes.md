# Design notes

Each entry is a failure met while designing the schematic, with its cause and its fix. Figures come from
ngspice runs of the schematic (no layout exists yet) at the named corner. Runs marked "scratch" were made
outside the project's configuration: either on copies of the decks with the kit's process section alone
(typical resistors and capacitors), or on copies of the decks that `signoff run` wrote, with one change as
the entry says. The others are `signoff sim` or `signoff run` on `signoff/towba.toml`.

## Compression of the first cell, 2.0 dB at typical

The first cell had a 96 um common-source device (48 fingers) at 3.6 mA, on a provisional bias that held
MID at 0.34 V. The compression bench (scratch, tt) read 1.98 dB against the 1 dB limit, with the CS
device's drain 34 mV short of its vdsat at the current peaks.

Cause: gm/Id above 6 /V left the device about 0.19 V of overdrive against a 0.22 V gate swing, so it cut
off on one half-cycle, and MID was too low, so it went into triode on the other.

Fix: a narrower device at more current (gm/Id near 4 /V at 6 mA), and VCAS raised to hold MID near 0.5 V.
With the final sizes the compression bench reads 0.51 to 0.81 dB over the four corners (`signoff run`).

## Fixed reference rather than PTAT

With a PTAT reference (150 uA x T / 300.15 K) the cold corners lose 22 % of their current while the
velocity-saturated devices gain little gm when hot. On the final cell, PTAT gave S21 at ss_hot 10.03 dB
against 9.60 dB, but compression at ss_cold and ff_cold of 1.02 and 1.01 dB, over the limit, against
0.74 and 0.81 dB with the fixed reference (scratch copies of the `signoff run` decks, only the reference
changed). A fixed 150 uA reference is used: each cell carries 6.0 mA at every corner.

## VCAS branch out of compliance

The first VCAS branch stacked a diode-connected cascode replica on a triode device, fed by a pfet mirror of
32 um x 0.5 um. Its triode device set 0.94 V under the replica, so VCAS climbed to within 40 mV of VDD and
the pfet copy fell into triode at every corner (scratch op runs).

Cause: the triode device was far too narrow, and the pfets' vdsat (0.27 V) left no room even at a sensible
VCAS.

Fix: a 3.5 kohm res_high_po under the replica in place of the triode device, 48-finger 4 um x 0.35 um pfets
(vdsat near 0.1 V), and a cascode 2.5 times the CS width, whose lower vgs brings VCAS down to 1.30-1.37 V.
The pfet copy then keeps 0.25 V or more beyond vdsat at 1.71 V (scratch op runs at ss_hot and ss_cold).

## S21 at ss_hot, 7.4 dB

With a 60 um CS device the sp bench read 9.0 dB at ss_hot in the scratch runs but 7.42 dB under
`signoff run`, which also moves the resistors to their low corner there.

Cause: the terminations fall to 88 ohm at ss_hot (termination run), which costs 0.56 dB on each line
(the gate node divides 2 x 44/94, the drain node sees 50 // 44 ohm); the lower resistor under the VCAS
replica cost another 0.2 dB. The cell's gm, 20.9 mS at ss_hot, left no room for either.

Fix: 40 fingers (80 um) at the same 6 mA, 25 mS at ss_hot, and the cascode widened to 100 fingers so
that its drain junction alone matches the gate tap. S21 at ss_hot is now 9.60 dB; compression rose to
0.81 dB at ff_cold, which keeps 0.19 dB to its limit.

## Rollett mu 0.18 at 20 GHz, ff_cold

After the cells were widened, mu fell to 0.18 at 19.95 GHz at ff_cold, with S11 at -2.4 dB and S12 at
-13.5 dB there (sp bench).

Cause: the cascode gate was decoupled through 100 ohm. Above a few GHz the gate then moves with the drain,
reverse isolation is lost near the lines' cut-off (26 GHz), and the cell's gate conductance turns negative
between 4 and 12 GHz (scratch runs of one cell: -0.09 mS at 100 ohm, positive at 20 ohm and below).

Fix: the damping resistor lowered. At 20 ohm mu recovers to 1.16.

## Antiphase ringing near 24 GHz

With the damping resistor at 19 ohm the antiphase kick at ff_cold rang at 24 GHz and decayed only to
0.004 of its first amplitude in 8 ns (`signoff run`); with 30 ohm in its place it decayed only to 0.33
(scratch copy of that deck). The port
benches see nothing of this mode, since the ports lie on the symmetry axis.

Cause: the lumped lines end in half inductors, so near the Bragg frequency the end terminations hardly
load the standing wave, and the cells alone damp it; a looser cascode gate leaves them less loss there.

Fix: 8 ohm (res_generic_po, 5 um x 0.8 um). The kick now falls below 1e-9 of its first amplitude at every
corner, and mu stays at 1.16 or more.

## Overdrive below the planned 0.35 V at the cold corners

The plan asks for at least 0.35 V of overdrive on the CS device at the cold corners, so that the 0.22 V
gate swing never cuts it off. The final cell has 0.26 V at ss_cold and 0.20 V at ff_cold (vgs less vth at
the operating point, sp runs of `signoff run`), because the S21 row at ss_hot needs the wider device.

The criterion comes from a square law. These short devices are velocity-saturated, their current closer
to linear in overdrive, and the compression bench, which is the row itself, reads 0.74 dB at ss_cold and
0.81 dB at ff_cold. The budget line is not met and is not needed for the row; the compression margin
(0.19 dB) is the smallest of the binding rows and is watched first at the crossing runs.
