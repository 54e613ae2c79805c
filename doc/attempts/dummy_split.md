# Fire path: unequal dummies on the store and OUT sides

Rows: feedthrough_margin (at least 15 dB), switch_compression (at most 1 dB).

The 112 um discharge switch has a half-size dummy shorted on each side, on the store and on OUT. Hand copies of the feedthrough bench at tt with I_P off, with current probes on store A's switch, its dummies and the core output, measured where the charge goes at each DIS edge (11 settled edges, with an ideal mirror of DIS standing in for DIS_N so that timing is taken out). The gate takes about 176 fC an edge. At closing the switch's terminals give 34 % of it to OUT and the rest to the store; at opening, with DUMP grounding the store, 42 %. Each half-size dummy returns about 89 fC, so the net charge into the ladder was -31.8 fC at closing and +18.6 fC at opening, with spikes of -16 and +15 mV at OUT. The net charge crosses zero at closing with about 27 um of dummy on OUT and at opening with about 44 um, so no fixed split cancels both edges.

With the ideal mirror the I_P-off peak at tt was lowest for 34 um on OUT and 72 um on the store:

| OUT / store dummy | I_P-off peak, tt |
|---|---|
| 56 / 56 um | -43.34 dBm/MHz |
| 40 / 72 um | -47.24 dBm/MHz |
| 34 / 72 um | -48.77 dBm/MHz |
| 28 / 84 um | -47.38 dBm/MHz |
| 16 / 96 um | -45.01 dBm/MHz |
| 0 / 112 um | -39.28 dBm/MHz |

The best split moved little with the corner (slow -48.17, fast -46.43 dBm/MHz at 34 / 72 um). With the real driver, where DIS_N has its own buffer, the 34 / 72 um split gave, on the schematic core (`signoff sim`, one bench at one corner, outside CI):

| figure | corner | 56 / 56 um | 34 / 72 um |
|---|---|---|---|
| feedthrough margin | tt | 4.68 dB | 5.07 dB |
| feedthrough margin | slow | 1.86 dB | 2.08 dB |
| feedthrough margin | slow_hot | 4.50 dB | 5.03 dB |
| feedthrough margin | fast | 1.89 dB | 4.21 dB |
| pulse energy at 1 Gpps | tt | 0.437 fJ | 0.358 fJ |
| compression | slow | 2.54 dB | 2.29 dB |
| start after a one / a zero | tt | 0.26 / 0.25 mV | 0.26 / 0.24 mV |

The timing between DIS and DIS_N at the switch costs 5.5 dB at tt (-48.8 dBm/MHz with the ideal mirror against -43.2 with the real driver), 2.8 dB at slow and 4.1 dB at fast. DIS_N crossed mid-supply 11.2 ps before DIS at the closing edge at tt, 3.8 ps after it at slow and 9.0 ps before it at fast. Even with ideal timing, the two edges' different splits leave -2.6 and -11.4 fC and a floor near -48.8 dBm/MHz at tt, about 12 dB over the switch charge that a 15 dB margin needs. The split was not kept, because it gained 0.2 to 2.3 dB, cost 18 % of the 1 Gpps pulse at tt and needs the core redrawn.
