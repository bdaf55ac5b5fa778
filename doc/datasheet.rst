=====================================
riobulkcomp datasheet
=====================================

1. Description
==============

riobulkcomp is a continuous-time comparator for the pulse-frequency-mode
loop of a buck converter, on IHP SG13G2 with sg13_lv devices. The inputs
drive the n-wells of a PMOS pair whose gates sit at a fixed bias, so the
input range does not depend on the threshold at 1.0 V. NMOS mirror loads
fold the pair into one clamped node (outa), which drives a PMOS
common-source stage and an inverter. A 6-bit current DAC steers current
into two resistors at the pair's gates to cancel the offset. In test mode
a transmission-gate switch shorts both inputs to REF, and the trim
controller finds the code by successive approximation.

2. Ports
========

The macro has the ports listed below.

.. table:: Ports.

   ===========  =========  ====================================================
   Port         Direction  Function
   ===========  =========  ====================================================
   VDD, VSS     supply     1.0 V to 1.32 V, ground
   INP, INN     in         n-wells of the input pair, 0.3 V to 0.8 V
   REF          in         reference for the search, 0.3 V to 0.8 V
   IBIAS        in         2 uA sunk from the pin by an external source
   OUT          out        high when INP is above INN plus the trimmed offset
   CLK          in         controller clock, 2 MHz
   RST_N        in         asynchronous reset of the controller, active low
   TEST         in         closes the test switch and starts a search
   FUSE[5:0]    in         burned trim code, used while TEST is low
   CODE[5:0]    out        code found by the last search
   DONE         out        CODE is valid
   ===========  =========  ====================================================

3. Characteristics
==================

The figures below are from one run of ``signoff run
signoff/riobulkcomp.toml``, with the preamplifier and the trim DAC
extracted from their drawn layouts and the other blocks from their
schematics, with estimated loads on the routes that join the blocks. The
corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.0 V, -40 C),
slow_hot (ss, 1.0 V, 105 C) and fast_hot (ff, 1.32 V, 105 C).

.. table:: Characteristics by corner, extracted core.

   ==================================  ========  ==========  =========  =========  ==========
   Parameter                           typ       slow_cold   slow_hot   fast_hot   Limit
   ==================================  ========  ==========  =========  =========  ==========
   Delay at 10 mV overdrive (ns)       21.3      19.8        24.4       22.7       60
   Trip at code 32 (mV)                -2.43     -1.86       -2.18      -2.89
   Trip at code 0 (mV)                 67.3      72.8        63.7       61.4
   Trip at code 63 (mV)                -68.0     -72.0       -63.9      -63.2
   Trim range, each sign (mV)          65.5      70.2        61.7       60.4       40 min
   Ripple margin (mV)                  575       500         500        634        0 min
   Code found by the search            31        31          31         30
   ==================================  ========  ==========  =========  =========  ==========

The supply current at typ and code 32 is 51.4 uA (limit 60 uA). The
input current at fast_hot is at most 2.34 nA (limit 200 nA). Every
decision at 10 mV overdrive was right at 1.0 V and a common mode of
0.3 V, 0.55 V and 0.8 V at every corner. Over 30 mismatch samples at
typ, the offset after trim stays within 1.83 mV from 1.0 V to 1.32 V and
from -40 C to 105 C (limit 6 mV). Over 30 samples at each of the slow and
fast process corners, with the same supplies and temperatures, it stays
within 2.43 mV.

4. Trim procedure
=================

The search is run at 27 C and 1.2 V with the 2 MHz clock running.

1. Release RST_N.
2. Raise TEST. The switch shorts INP and INN to REF, so the converter's
   divider may stay connected.
3. Wait 44 clock periods (22 us) and read CODE when DONE is high.
4. Lower TEST and burn CODE into the fuses that drive FUSE[5:0].

With TEST low the trim follows FUSE without a clock. One unit of the DAC
is added to one side while TEST is high, so the search residual is
centred within half an LSB (about 1 mV) once TEST falls.

5. Area
=======

The drawn blocks have the areas below, from ``signoff run
signoff/preamp.toml`` and ``signoff run signoff/trimdac.toml``. The bias,
stage 2, buffer, test switch and controller are not drawn yet.

.. table:: Area of the drawn blocks.

   ==========  ==========  ======================================
   Block       Area        Contents
   ==========  ==========  ======================================
   preamp      1728 um2    pair in four wells (ABBA), loads, clamp
   trimdac     7966 um2    64 units in common centroid, 44 dummies
   ==========  ==========  ======================================
