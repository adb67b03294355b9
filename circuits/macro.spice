* ==============================================================================
* macro.spice    Channel with every leaf, as the drawn macro
* ==============================================================================

.include ota.spice
.include ota_f0.spice
.include bias.spice
.include buffer.spice
.include intcap.spice
.include biquad.spice
.include channel.spice
