.subckt tail_mirror G DA S B
BR G S I = v(G,S) > 0.2 ? 5e-4 * (v(G,S) - 0.2)^2 : 0
BA DA S I = v(G,S) > 0.2 ? 22 * 5e-4 * (v(G,S) - 0.2)^2 * (1 + 0.1 * (v(DA,S) - v(G,S))) : 0
.ends
