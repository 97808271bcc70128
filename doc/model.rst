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
about a hundred times faster than the transistors and serves the runs that are too long for them,
such as the start-up from a 100 uV kick.

Parameters
----------

No parameter is typed in. Each command bench (``model`` and ``model_startup``) finds them at its
own corner before it runs the model:

- The pair and the tail mirror (cells/cross_pair.spice and cells/tail_mirror.spice) are simulated
  together at their operating point in each mode, which gives g_m, g_ds and I_T of the pair.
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
  its reactance error, which is 5 to 9 ohm (model less negative) at every corner, or about 25 to
  45 ppm of frequency.

Agreement with the transistors
------------------------------

``model`` runs the transistors (the osc fixture, both modes, 435 ns from a kick search) and the
model (both modes, 1.5 us, timed from 1.1 us) with one integration method and a maximum step of
5 ps, and prints the difference of the two frequencies. The model sits below the transistors at
every corner. About a third of it is the pad reactance above; the rest grows with the swing, so
it comes from the tanh shape, whose harmonics differ from those of the transistors.

``model_startup`` kicks the economy model with the startup bench's 0.3 uA step between the drains
(about 100 uV), runs 30 us, and gives the time from the kick to 90% of the settled motional
current. It also prints the startup bench's growth figure over the same 580 ns, which agrees with
the transistors (1.32 against 1.31 at ss_hot), so the model's start-up rate is that of the
transistors.
