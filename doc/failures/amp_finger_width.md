# Amplifier current off by a factor of three in the first sweeps

## What failed

Early amplifier sweeps drew 660 uA instead of 240 uA from a mirror that should have copied the reference exactly.

## Cause

The PSP models of the PDK depend strongly on the width of each finger. A 240 um PMOS drawn as one finger carried 2.6 uA at a gate drive where the same width in 16 fingers carried 465 uA. Above about 15 um per finger the PMOS current per micron falls off, and the NMOS current per micron keeps rising with finger width from 1 um to 20 um. The scratch mirror used a different finger count from the amplifier source.

## Fix

Every amplifier device uses fingers of 10 um (the NMOS input 10 um, the PMOS source and cascode 10 um), and the source in `amp` notes that its mirror must use fingers of the same width and length. The bias cell follows this.
