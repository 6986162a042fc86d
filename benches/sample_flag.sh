#!/bin/sh
# Prints 1 when the run's models are the kit's mismatch sections (a signoff mismatch sample) and 0
# otherwise. The osc deck reads it through backquotes in its control section.
if grep -Eiq '^\.lib[[:space:]].*_mismatch[[:space:]]*$' run.sp; then echo 1; else echo 0; fi
