[[rule]]
name = "grid"
value = 0.005
key = "grid"
about = "manufacturing grid"

[[rule]]
name = "Act.d"
value = 0.122
key = "Act_d"
about = "Activ area"

[[rule]]
name = "Gat.c"
value = 0.18
key = "Gat_c"
about = "GatPoly end cap"

[[rule]]
name = "Gat.f"
prohibition = "45-degree and 90-degree angles for GatPoly on Activ area are not allowed"
about = "rectangular gates only"
