mahsplitgate
============

.. toctree::
   :maxdepth: 1

   datasheet
   model_corners
   layout
   design_review
   notes/interstage_gain
   notes/stack_knee
   notes/segment_detuning
   notes/drain_capacitor
   notes/point_length
   notes/sp_measure_crash
   notes/ladder_off_current
   notes/driver_overdrive
   notes/static_pin_ripple
   notes/slow_corner_compression
   notes/pae_typical
   notes/well_capacitance
   notes/c_loop_margin
   notes/segment_balance
   notes/segmentation_benefit
   notes/package_oscillation
   notes/powerdown_stack
   notes/model_timestep
   notes/ring_ramp
   notes/balun_q
   notes/stage_efficiency
   notes/gain_spread
   notes/driver_compression
   notes/output_load
   notes/package_compression
   notes/all_ab_operating_point
   notes/signoff_on_q10_baluns
   notes/package_timestep
   notes/driver_power
   notes/slow_corner_output
   crossed_corners
