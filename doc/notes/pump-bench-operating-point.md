# Pump bench: operating point at slow

## Symptom

The pump bench stopped at slow and vctrl 1.2 V with "Transient op failed, timestep too small" and "trouble with xbias.xq1" after every solver set of the loop decks (`signoff sim signoff/mekringphase.toml pump --corner slow` at commit 2582b79). The staircases at 0.6 V had found their operating point with the same sets.

## Cause

The loop decks' sets start with 1e8 Ohm shunts, and the later ones drop gmin. On the staircase at slow and 1.2 V the first set's Newton steps, and the sets without gmin stepping, did not settle the bias cell's xq1. With 1e12 Ohm shunts, gmin stepping, no direct Newton run and KLU, the same deck found its operating point at once.

## Fix

The pump bench has its own solver sets, all with 1e12 Ohm shunts and gmin 1e-10, the first with noopiter and KLU. The larger shunts also keep the loop decks' 1e8 Ohm from drawing about 0.3 fC a cycle from the pump's output and from shifting the replica's high-impedance nodes in the match sweep (Charge pump: up and dn match at the bottom of the window).

## Results

At commit fabd44d the bench found every operating point at tt, slow and fast, on the staircases at 0.6, 1.2 and 1.8 V and on the match sweep. A scratch staircase with an ideal 25 uA reference in place of the bias cell failed its operating point at fast with the default solver (gmin and source stepping both failed). The bench always includes the bias cell, and that case was not pursued.
