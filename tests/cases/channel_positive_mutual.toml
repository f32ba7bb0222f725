# ---------------------------------------------------------------------------
# channel_positive_mutual.toml    trio capacitance as SPICE branch values
# ---------------------------------------------------------------------------
# Copy of the channel parameters with the trio capacitance written as
# ground and mutual capacitor values instead of the Maxwell matrix, which
# the loader must refuse.
#
# Geometry assumed: fine-line plated copper on an organic build-up
# substrate, 2.0 um wide and 1.5 um thick at a 5 um pitch, on 2.5 um of
# polymer (er about 3.3) over a solid ground plane, under a polymer cover.
# L and C are closed-form estimates for that cross-section, not a field
# solve. A resistivity of 1.8e-8 ohm m gives the 6.0 ohm/mm DC term and
# with it the 4 dB loss at 1 GHz that the channel must have. The line is
# thinner than two skin depths up to several GHz, so the sqrt(f) term stands
# for current crowding in the plane, about 7 um wide under the trace.

length_mm          = 8.0
pad_capacitance_ff = 200.0

# ---------------------------------------------------------------------------
# Dielectric
# ---------------------------------------------------------------------------

# Wideband Debye (Djordjevic-Sarkar) permittivity, normalised so that the
# capacitance matrices below hold at the reference frequency.
[dielectric]
loss_tangent  = 0.015
reference_ghz = 1.0
band_hz       = [1.0e6, 1.0e11]

# ---------------------------------------------------------------------------
# Coupled trio, aggressor a, victim v, aggressor b
# ---------------------------------------------------------------------------

# Capacitance is the Maxwell matrix (negative mutual terms). Lm/L = 0.24 and
# Cm/C = 0.16 give a near-end coefficient of 0.10 to each neighbour. The skin
# term enters as R (1 + j) sqrt(f / 1 GHz).
[trio]
conductors                      = ["a",      "v",      "b"    ]
inductance_nh_per_mm            = [[ 0.312,   0.075,   0.019 ],
                                   [ 0.075,   0.312,   0.075 ],
                                   [ 0.019,   0.075,   0.312 ]]
capacitance_pf_per_mm           = [[ 0.0803,  0.0165,  0.0012],
                                   [ 0.0165,  0.0700,  0.0165],
                                   [ 0.0012,  0.0165,  0.0803]]
resistance_dc_ohm_per_mm        = [  6.00,    6.00,    6.00  ]
resistance_skin_1ghz_ohm_per_mm = [  1.20,    1.20,    1.20  ]

# ---------------------------------------------------------------------------
# Forwarded clock, routed apart from the data
# ---------------------------------------------------------------------------

[clock]
conductors                      = ["c"]
inductance_nh_per_mm            = [[0.312]]
capacitance_pf_per_mm           = [[0.0950]]
resistance_dc_ohm_per_mm        = [6.00]
resistance_skin_1ghz_ohm_per_mm = [1.20]

# ---------------------------------------------------------------------------
# SPICE ladder
# ---------------------------------------------------------------------------

# Each section is at most a tenth of the edge time long in delay.
[ladder]
edge_ps             = 30.0
skin_branches       = 5
dielectric_branches = 4
fit_band_hz         = [1.0e7, 1.0e10]
