#!/bin/sh
# Writes sample.cir, which sets the control vector sample to 1 when the run's models are the
# kit's mismatch sections (a signoff mismatch sample) and to 0 otherwise. ngspice's shell
# command cannot redirect, so the deck runs this and sources the result.
if grep -Eiq '^\.lib[[:space:]].*_mismatch[[:space:]]*$' run.sp; then sample=1; else sample=0; fi
printf '* mismatch sample flag\n.control\nlet sample = %s\n.endc\n' "$sample" > sample.cir
