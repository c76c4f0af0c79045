Design review: cases from the second review
============================================

A second review of the plan (filed as an issue; found by reading, nothing simulated) raised five cases.
Each is entered here in the project's words, with what was done about it. The review table of the
plan's first round, DR1 to DR10, is the project's "Review table" (docs/review.md).

.. list-table::
   :header-rows: 1

   * - Case
     - What can go wrong
     - Status and where it is guarded
   * - 1. Band runs out of range after supply or temperature moves
     - A band searched at one supply and temperature is kept when they change; if the clamp and vmid
       follow VDD, a fall from 1.26 V to 1.14 V takes the clamp down to the locked point, and heating
       after a cold start uses the same headroom as the two-period calibration pulse. The plan searches
       again only after a ratio write or a reference return.
     - Partly fixed. vmid, vmid_hi (bias ladder) and the clamp (regulator reference) are now each a
       current from the same self-biased reference times an rppd resistor, not a fraction of VDD:
       vmid moves 2.7 mV over 1.14-1.26 V at typ. They still follow the process through Vgs (about
       +-10 %). The check that searches at one extreme and runs at the other with the band frozen, and
       the headroom budget for temperature travel plus the pulse, are open: signoff/pending,
       band_drift_check and pll:spec:lock.
   * - 2. Static phase error bench trims on the true error
     - The chip trims until its self-test mean reads zero, so a delay difference between the st_zero
       path and the real fb path becomes a residual error; a bench that searches trim codes for the
       least simulated error never sees it.
     - Not built yet. The rule is written into the pfdcp bench's pending row: in each mismatch sample the
       trim is chosen from CP2's charge difference between normal and st_zero readings, and the true
       error is reported at that code (signoff/pending, pll:spec:static_phase_error).
   * - 3. Evenly spaced readings are blind to reference-synchronous jitter
     - With a fixed spacing of P reference cycles between readings, jitter at multiples of fref/P is
       sampled at one phase and reads as none (17,408 cycles and 7.8125 MHz, for example).
     - Not built yet (the self-test unit of pll_ctrl). Rule: a pseudo-random wait spread over at least
       1,024 reference cycles before each reading, and a 7.8125 MHz case in the model's accuracy check
       (signoff/pending, selftest_sync_jitter).
   * - 4. No bench shows the divider at 13-15 or at the clamp frequency
     - A divider that counts wrong at 13-15, or drops counts near the clamp frequency, passes every row.
     - Partly handled. The divider is now a 2/3 prescaler with a Johnson swallow counter that gives
       exactly 13..16; its designer's benches count every ratio at 1 and 2 GHz and step the ratio at
       typ with no wrong period, and the loop bench runs the whole transistor loop at N = 16 and N = 13
       at every corner (no run has completed the lock yet: signoff/pending). The signed-off div bench at every corner and at 1.25 x f_max, with any
       wrong count failing, is open (signoff/pending, div_bench).
   * - 5. Nothing can put vmid_hi on the control node
     - The Kvco reading needs the filter preset to vmid_hi, but the filter had only a vmid port.
     - Fixed in the circuits: the filter (lf) takes vmid and vmid_hi and a preset_hi select, and its
       preset follower drives vctrl and vc1 to the one selected; the top netlist wires preset_hi, and
       the loop bench reads the held voltage at both points through it. The logic's preset_hi output
       comes with pll_ctrl (signoff/pending, pll_ctrl).
