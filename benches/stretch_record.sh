#!/bin/sh
# Writes stretch_record.ngc, an ngspice script that sets stretch_record in a nominal run
# and nothing in a mismatch sample. ngspice gets no SIGNOFF_SEED, so the sample is told by
# the kit's mismatch sections that signoff loads in the run's deck (run.sp).
if [ ! -f run.sp ]; then
  echo "Error: no run.sp in $(pwd), so a mismatch sample can't be told from a nominal run"
  exit 1
fi
echo '*ng_script' > stretch_record.ngc
if ! grep -Eqi '^\.lib[[:space:]].*_mismatch[[:space:]]*$' run.sp; then
  echo 'set stretch_record' >> stretch_record.ngc
fi
