# Short en-low left the gates without a full start-up pulse

## What failed

The bias block ties the quad's gates to the bias node through a bypass while a pulse after each rise of en lasts. en_late, an RC copy of en, times the pulse. An en-low on a steady supply shows two faults.

In the original block, en_late followed en only through 0.5 Mohm and 2.5 pF. After an en-low of 0.5 us it was still above the late_b inverter's threshold, so no pulse came when en rose, although vb had already fallen to vss. The first fix tried, an NMOS on en_b that discharges en_late, left glitch widths where en_late only just crossed the threshold after vb had collapsed. The pulse was then a runt, which tied the gates to the collapsed bias node and ended before either had recovered.

| Run | View, corner | Circuit | en-low | Result |
|---|---|---|---|---|
| `signoff sim signoff/sacupmixer.toml startup --corner ss_1v62_n40C`, with a draft of the startup bench that ran each sequence in its own copy of the mixer | extracted, ss_1v62_n40C | original | 0.5 us | no pulse, gates within 1 % only 9027 ns after en rose |
| same run | extracted, ss_1v62_n40C | original | 10 to 120 ns | no pulse, gates stayed within 1 % |
| scratch deck outside the repository, the bias block alone loaded by the quad's gates as in the bias_op bench | schematic, tt_1v80_27C | original | 1 us | a 98 ns pulse, gates 1.2 % low 7.5 us after en rose |
| same deck | schematic, ss_1v62_n40C | original with a 0.42/0.15 um NMOS from en_late to vss, gated by en_b | 22 ns | vb down to 0.040 V, en_late only down to 0.72 V, a 116 ns pulse, gates 1.0 % low 7.5 us after en rose |

## Cause

The pulse is armed by en_late, but the bias turned off on en alone. vb fell within about 20 ns of en falling, while en_late needed microseconds through the RC, or tens of nanoseconds through a small discharge NMOS. When en rose in between, the gates got no pulse, or a short one onto a collapsed vb. Only the 30 us time constant of the gate resistors on the coupling capacitors was then left to bring them back.

## Fix

The bias now turns off only after the pulse has re-armed:

- XMDL, a 4/0.15 um NMOS gated by en_b, empties en_late within 5 ns of en falling at every corner.
- The reference PMOS XMR and the pull-down XMPD take off = NOR(en, en_late) in place of en_b, so vb starts to fall only after en_late has.
- The NOR's en_late input has a weak series PMOS (0.42/4 um) against a strong low-threshold NMOS (2/0.15 um), so vb has fallen by 1 % only once en_late is below 0.48 to 0.55 V. The late_b inverter's PMOS is now a low-threshold 2/0.35 um device, which raises the inverter's threshold from 0.78 to 0.94 V at ss_1v62_n40C (0.94 to 1.10 V over the corners). A standard PMOS has too little drive at 1.62 V and -40 C to lift that threshold, so the NOR's skew alone left too little margin there.

A pulse that follows any fall of vb therefore lasts at least 53 % of its full width, which is 0.80 us at ff_1v98_n40C and 1.55 us at ss_1v62_85C. A glitch too short to empty en_late leaves vb where it was, and any runt pulse then only ties the gates to an intact bias node. With en low, only leakage flows (0.3 to 2.6 nA from vdd in operating points of the block's schematic at tt_1v80_27C, ss_1v62_85C and ff_1v98_n40C).

The thresholds are from DC sweeps of the block's schematic, and the pulse widths and re-arm times are from the same scratch deck. In that deck at ss_1v62_n40C, the 22 ns en-low now gives a full 1359 ns pulse and the gates are within 1 % 42 ns after en rises.

The startup bench now adds an en-low of 0.5 us and a sweep of 10 to 120 ns, with the supply steady. On the extracted core and bias block (`signoff sim signoff/sacupmixer.toml startup --corner C`):

| Corner | settle_ns (slow ramp, the worst sequence) | 0.5 us en-low | Worst of the sweep |
|---|---|---|---|
| tt_1v80_27C | 2904 ns | 110 ns | 81 ns (120 ns en-low) |
| ss_1v62_85C | 3144 ns | 172 ns | 142 ns (120 ns en-low) |
| ss_1v62_n40C | 3288 ns | 256 ns | 185 ns (120 ns en-low) |
| ff_1v98_n40C | 2768 ns | 75 ns | 53 ns (60 and 120 ns en-low) |

`signoff run signoff/bias.toml` still passes, with gate_settle at 783 ns at ss_1v62_n40C.
