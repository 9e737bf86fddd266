#!/usr/bin/env python3
"""Best least margin over a vcp sweep written by headroom_window.sh (columns: sweep, md, sweep, mdc, sweep, mu, sweep, mk)."""
import sys

import numpy as np

data = np.loadtxt(sys.argv[1])
sweep, margins = data[:, 0], data[:, 1::2]
least = margins.min(axis=1)
best = int(np.argmax(least))
md, mdc, mu, mk = (1e3 * value for value in margins[best])
print(f"{sys.argv[2]}: best least margin {1e3 * least[best]:.0f} mV at vdd - vcp = {sweep[best]:.2f} V "
      f"(diode {md:.0f}, diode cascode {mdc:.0f}, unit {mu:.0f}, unit cascode {mk:.0f})")
