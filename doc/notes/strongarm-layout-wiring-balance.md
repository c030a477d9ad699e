# StrongARM layout wiring out of balance

The first layout of ortrim_strongarm ran every net to a metal3 spine at one side of the stack, with fp, outn and inp on the left, fn, outp and inn on the right, and vdd, vss, the clocks and the tail each on one side only. Without mismatch the drawn latch tripped at -33.5 mV with ideal sources on both inputs, where the schematic trips at -0.05 mV. The extraction gave fp 13.4 fF against fn 15.5 fF and outn 22.0 fF against outp 21.3 fF. With the extracted capacitances of fp and fn taken out of the netlist the trip point moved to -5.9 mV, so the latch moves by about 14 mV for each fF of difference between fp and fn.

## Cause

The vdd tracks crossed the left spines and the vss tracks the right ones, and each net without a partner ran beside one half of the latch only. The second row of each common-centroid pair also has its matched strips or gates on the wrong sides, so their two tracks cross and must lie on two levels. In a later variant with the matched spines over the middle, the track on the level nearer the next group of tracks picked up more coupling to that group. Below the input pair's lower row that group held the clki track, and fp coupled 0.22 fF to clki against 0.04 fF for fn.

## Fix

- Every net without a partner (vdd, vss, the clocks, the SR latch's nets) has a spine at each side of the stack, and its tracks run the full width, past both halves alike. The tail runs up the middle over its centred cells.
- fp, fn, outn, outp, inp and inn have spines over the middle of the stack, each pair mirrored about it, which keeps their tracks short (outn 16.5 fF in place of 22 fF).
- Each row that holds a matched net is its own mirror image with the matched nets exchanged, and the layout script checks every such pin against its partner's.
- Where a matched pair must cross, its two tracks take the levels nearest the row between two vss shields, and the nearer level goes to each net of the pair in turn. Mirrored spines run the same length.
- The clock inverters sit in rows of their own, above and below the latch's rows.

The drawn latch now trips at -0.45 mV without mismatch at all four corners, with 2 pF on each input, and the extraction gives fp 16.97 fF, fn 17.06 fF, outn 16.49 fF and outp 16.44 fF (after the resizing in the note "Offset spread of the drawn StrongARM latch").

## Attempts

Each variant went through `signoff run signoff/ortrim_strongarm.toml --only drc,lvs,pex`, and its extracted netlist through the offset bench at tt_027C_1v80 without mismatch, with ideal sources on both inputs, on 2026-12-26 between 17:38 and 17:58 UTC. Those outputs were not kept.

| Variant | fp, fn (fF) | outn, outp (fF) | Trip point (mV) |
|---|---|---|---|
| one spine a net, at one side | 13.4, 15.5 | 22.0, 21.3 | -33.5 |
| nets without a partner on both sides, matched nets split into a spine at each side and joined in a shielded band | 26.37, 26.34 | 39.05, 39.02 | 1.9 |
| matched nets over the middle, crossing tracks on free levels | 12.60, 12.46 | 13.13, 13.27 | 11.4 |
| as above, the nearer level alternating | 12.61, 12.61 | 13.34, 13.52 | -6.2 |
| crossing tracks between vss shields | 13.51, 13.34 | 14.84, 15.19 | -1.2 |
| crossing tracks between vss shields, nearer level alternating | 13.43, 13.43 | 15.04, 14.99 | 0.6 |

The split spines first failed LVS, with inp and inn open, because nothing joined a net's two spines. The shielded joining band mended that, but it doubled the capacitance of the latch's nodes, and the layout moved the matched spines over the middle instead.
