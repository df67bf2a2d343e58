# Offset trim range

The design review (L3, M1) asks for a trim range of at least 5 sigma of the untrimmed A/B spread,
with a step of at most 0.0625% of T_FS. No locked row holds it: a sample beyond the range keeps the
rest of its offset in CKO, which the mismatch rows then judge.

## Where it stands

| run | figure |
|---|---|
| `make mismatch-core` (64 samples of the core bench at tt, 2026-12-22, before the sample switches became low-Vt) | untrimmed sigma of T_FS,B - T_FS,A 1.48 ns |
| core bench at ss_cold (`signoff sim signoff/kt_core.toml core --corner ss_cold`, extracted core, 2026-12-23) | trim step 0.2154 ns (0.0560% of T_FS), 6.98 ns below mid-scale, 6.59 ns above |
| `make crossings` (2026-12-22) | trim step 0.0553 to 0.0624% of T_FS over the crossings |
| `make mismatch-64` (commit 6d47122, schematic core) | trim code sigma 7.77 steps; codes 18 to 63; one sample of 64 at the top |

Range above mid-scale against the spread: 6.59 / 1.48 = 4.5 sigma from the core bench, and
31 / 7.77 = 4.0 sigma from the whole macro's trim codes (which include the comparators' offsets
and the hold nodes). Both miss 5 sigma.

## Why the step and the bits bound it

Six bits give 63 steps. With the step held at or under 0.0625% of T_FS at every crossing, and the
step spreading by 13% over them (0.0553 to 0.0624%), the largest step at tt is about 0.0560% of
395 ns = 0.22 ns, and the range above mid-scale about 31 x 0.22 = 6.8 ns. Five sigma then needs an
untrimmed sigma of 1.37 ns or less, against 1.48 to 1.67 ns now: about 0.8 times the present
spread, which takes the dominant contributors (the comparator pairs and the master units) to about
1.5 times their area. That is a change to the drawn core and was not made in this round.

## Attempts

None yet: the range is recorded here as a miss of a design-review target, with the figures above,
and stays listed in docs/review.md (L3).
