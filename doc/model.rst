Verilog-A model
===============

The model (model/bobreso_core.va, compiled by OpenVAF with ``make model``) is the core of the
oscillator as a few equations, placed in the same resonator-and-package subcircuit and the same
wire loads as the transistor benches. Each device is a tanh transconductor whose current runs from
zero to twice the tail current,

.. math::

   i_d = I_T \left(1 + \tanh\frac{g_m v_{gs} - g_{mb} v_s}{I_T}\right) + g_{ds} v_{ds},

where every voltage is a swing about the operating point. Each drain has its load R_L and drain
capacitance C_d to the supply and ground, each source an ideal tail I_T and the source-node
capacitance C_src, and C_s joins each source to its pad. The model holds no kit device, so it runs
over a hundred times faster than the transistors (about 2 s against 250 s a simulated microsecond
and oscillator in the run named below) and serves the runs that are too long for them, such as
the start-up from a 100 uV kick.

Parameters
----------

No parameter is typed in. Each command bench (``model``, ``model_startup`` and ``model_growth``) finds them at its
own corner before it runs the model:

- The pair, the bias block and the tail mirror (cells/cross_pair.spice, cells/gm_bias.spice and
  cells/tail_mirror.spice) are simulated together at their operating point in each mode, which
  gives g_m, g_ds and I_T of the pair.
- The extracted core, with the clock buffer and the wire loads, is probed at f_s' and at twice
  f_s'. The impedance at one pad, with both drains and the other pad at AC ground, is C_s in series
  with the source node, where each device looks in as a common-gate stage. Its real parts at the
  two frequencies give the node's conductance (g_m + g_mb + g_ds) and C_src, and its reactance
  gives C_s. A model run then takes the model's own pad load (the estimated wire) off that
  reading, and the node is fitted again.
- The differential drain impedance, with both pads at AC ground, gives R_L and C_d. The model runs
  the same probe, and the difference of the two admittances is a shunt at each drain, so one step
  makes the model read exactly as the transistors do. The drains are driven differentially
  because the gate and Miller capacitances load a drain twice as much as in a single-ended probe.
- The impedance between the pads, which the resonator sees, is left as a check. The bench prints
  its reactance error, which is 0 to 5.5 ohm at every corner (model less negative), or at most
  about 27 ppm of frequency.

The g_mb found this way holds what the source adds beyond g_m and g_ds, mostly the body effect.
The swing terms of g_mb and g_ds are read against 1 ms averages inside the model, so that the
operating point stays where the tail current puts it.

Agreement with the transistors
------------------------------

``model`` runs the transistors (the osc fixture, both modes, 435 ns from a kick search) and the
model (both modes, 1.5 us, timed from 1.1 us) in two decks with one integration method and a
maximum step of 5 ps, and prints the difference of the two frequencies. ``model_startup`` kicks
the economy model with the startup bench's 0.3 uA step between the drains (about 100 uV), runs
32 us at a maximum step of 10 ps (no frequency is read there), and gives the time from the kick
to 90% of the settled motional current. It also prints the startup bench's growth figure over the
same 580 ns, for comparison with the transistors. ``model_growth`` runs only those 580 ns, so a
planted fault in the load reaches the model in seconds (row startup_growth_model).

The table is written by doc/model_table.py from the logs of the .ci/run on a clean clone of
commit b4dec78.

.. include:: model_table.rst

In that run the model's frequency sits within 14.1 to 34.5 ppm of the transistors in full mode
and within 4.0 to 120.9 ppm in economy. Its drain swing is 36 to 47% below theirs, which was not
traced further, so the model serves frequency and start-up time but not amplitude. Its start-up
grows at nearly the transistors' rate (1.588 against 1.666 over the 580 ns at ss_hot), and the
90% point comes at 13.8 us at ss_hot, the longest of the four corners.
