# Gate-resistor bypass too weak at the slow corners

## What failed

The signoff run of 2026-12-24 (schematic) failed the specification's bias_startup row at ss_1v62_85C and ss_1v62_n40C. At the end of the bypass pulse the quad gates were still short of the bias node, so the bench's settling measure found no time at which they stayed within 1 %.

## Cause

Two causes, found one after the other with startup runs through `signoff sim`.

- At ss_1v62_85C the bypass transmission gates, 2 um devices, were about 22 kohm. With the 20 pF coupling capacitor that is a time constant near 0.44 us, against a pulse of about 1 us, so the gates ended the pulse 2.3 % short.
- At ss_1v62_n40C even 8 um devices left the gates 8 % short (0.845 V against 0.932 V at the end of the pulse). The bias node sits near mid-rail at 1.62 V. The NMOS, with its source 0.93 V above its body, is below threshold, and the standard PMOS has only about its threshold of gate drive, so neither conducts.

## Fix

Each bypass device is now 8 um wide in two fingers, and the PMOS is the kit's low-threshold pfet_01v8_lvt at its minimum length of 0.35 um. In an instrumented copy of the startup run at ss_1v62_n40C the gates then reached 0.9316 V of 0.9318 V within the pulse, and the fast sequence settled in about 0.5 us after 90 % of supply. A PMOS with its well tied to the bias node worked as well, but it forward-biases its drain junction with the baseband swing, so the low-threshold device was kept. The larger devices inject more charge when the pulse ends, still under 0.5 mV on 20 pF.
