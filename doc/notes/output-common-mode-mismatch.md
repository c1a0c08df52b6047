# Output common mode in P2 under mismatch

## What was seen

Judged at the eight mismatch seeds at tt, the output common mode at the end of P2 lay
between -6.2 and +10.1 mV of VCM (stage bench, extracted core, schematic network), one
seed 0.06 mV past the 10 mV bound. The amplify deck's operating point at the same seeds
spread over only -1.5 to +3.2 mV, so the spread is not the static one alone.

## Cause

The CMFB refreshes its control node to VBN, and the stage needs CMOUT wherever the OTA's
sinks balance its sources. Any mismatch between the bias generator's VBN replica and the
OTA's sinks is therefore an error on CMOUT. The outputs are reset to VCM in every P1
while the DC anchor pulls CMOUT back towards VBN, so within one P2 the loop must move
CMOUT through the sense and refresh capacitors against the large gate capacitance of
the sinks' common-mode half. The error on CMOUT then appears several times over at the
outputs.

## Attempts

Each attempt ran the stage bench at tt with the eight seeds (`signoff sim
signoff/avemdac.toml stage --corner tt --samples 8`) in a scratch copy.

| Change | Core | Spread over eight seeds |
|---|---|---|
| none | schematic | -8.7 to +11.3 mV |
| anchor devices 5 um long instead of 2.5 um | schematic | -5.5 to +10.0 mV |
| anchor devices 10 um long | schematic | -4.2 to +8.7 mV |
| VBN replica chain 16 fingers instead of 4 | schematic | -6.8 to +8.6 mV |
| VBN replica chain 16 fingers instead of 4 | extracted | -4.2 to +8.6 mV |
| the same, with the capacitor network extracted as well | extracted | -2.4 to +11.7 mV |
| the same, and anchor devices 10 um long | extracted | -0.8 to +8.6 mV |

The drawn network draws the seeds anew, because the mismatch of each device follows
its place in the netlist, so its row came from the CI run of the network's first
complete commit.

## Fix

The VBN replica chain of avemdac_bias (XMpsrcn, XMpcasn, XMncas, XMnsink) has sixteen
fingers at 40 uA instead of four at 10 uA, which costs 36 uW, and the CMFB's four
anchor devices are 10 um long instead of 2.5 um. The longer anchor brings back the
gate leakage that pulls the common mode down at fast_hot, which now reads -6.0 mV
there against +3.4 mV before (slow_cold -1.8 mV, tt +3.3 mV, stage bench on the
extracted core and network).
