.. ==============================================================================
.. plots.rst                 datasheet waveforms at tt
.. ==============================================================================

Datasheet waveforms
===================

1. Runs
-------

The three plots were made by ``make plots`` at commit ccfde1a. The target
runs the start-up, light and heavy benches one at a time with ``signoff sim
signoff/kazbo.toml BENCH --corner tt --samples 0`` and draws each waveform
with ``kazbo/plot.py``. Every bench simulates the core extracted from its
layout, and the other blocks as schematics. The run took 565 s of CPU.

The table gives each plot with its bench, conditions and window, and the
figures that the same run printed.

.. list-table::
   :header-rows: 1

   * - Plot
     - Bench
     - Conditions
     - Window
     - Figures
   * - ``doc/startup_tt.png``
     - startup
     - 100 mV TEG, 1 uA load, 1.1 V kick rail, VOUT from 0
     - 0 to 45 us
     - VOUT reaches 1.74 V at 31.8 us, VDDC at least 1.000 V
   * - ``doc/light_tt.png``
     - light
     - 50 mV TEG, 1 uA load, no kick rail
     - 3 to 14 us
     - VOUT mean 1.790 V, ripple 24.8 mV
   * - ``doc/heavy_tt.png``
     - heavy
     - 100 mV TEG, 20 uA load, kick rail removed at 1 us
     - 3 to 16 us
     - VOUT mean 1.771 V, ripple 67.1 mV, efficiency 59.7 %

2. Start-up
-----------

VOUT climbs one step a cycle while the kick rail holds VDDC between 1.05
and 1.09 V, and the body diode carries every phase. Near 24.6 us, with VOUT
at 1.39 V, the selector hands VDDC over to VOUT, and from 24.8 us the gate
turns the high side on in every period up to 32.8 us. One more cycle
follows at 35.8 us. LX peaks rise with VOUT, to 2.67 V.

.. image:: startup_tt.png

3. Light load
-------------

Bursts of five and three cycles hold VOUT between 1.775 and 1.800 V. The
inductor current peaks at 2.2 mA and returns to near zero where the high
side stops, and LX rings after each phase.

.. image:: light_tt.png

4. Heavy load
-------------

Single cycles two periods apart carry the load, with peaks of 4.4 mA, and
VOUT falls about 45 mV between them. Near the end two cycles follow each
other and VOUT reaches 1.810 V.

.. image:: heavy_tt.png
