#!/usr/bin/env bash
# the noise budget's arithmetic on spectra and edges with known answers
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
python3 "$root/tests/noise_cases.py"
