# Comparator latch metastable in power-down

## What failed

With pd held high, one comparator drew 137 uA from vddd at ff_hot (51 uA at tt). Both latch nodes and both outputs sat near mid-rail.

## Cause

Nothing evaluates in power-down, so the SR latch kept its operating point. The circuit is symmetric, the operating point is its metastable state, and a transient without noise never leaves it. On silicon the latch would fall to either side, but every bench that starts in power-down would show this current and undefined q and qb until the first strobe.

## Fix

A slow NOR of sample and strobe (idle) rises a few ns after every phase has stopped and pulls q low through an NMOS that overpowers the latch once. It stays below 40 mV during the non-overlap, so it never touches a decision. In power-down the comparator now draws 37 nA from vddd and 30 nA from vdda at ff_hot, and q is low.
