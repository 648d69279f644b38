Bench results lost between analyses
===================================

The first step bench stopped with "argument out of range for divide". Its
search results and loop counters were vectors of an ac plot, and ngspice
looks vectors up only in the current plot and in the const plot, so after the
first transient none of them could be seen.

Fix. The code search keeps its results in the const plot, and the benches
define every vector that outlives an analysis before the first one runs.
Figures computed in a transient plot are printed before ``linearize`` opens
another plot.
