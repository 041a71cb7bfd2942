# end.().output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.17")
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
[
    end.(),
].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.().output("Gat.f", "45-degree and 90-degree angles for GatPoly on Activ area are not allowed")
