* Included right after a bench's one noise analysis. ngspice's KLU solver
* refuses .noise: it prints an error, makes no noise plot and still exits
* with code 0 (review row L6). The first noise analysis of a run names its
* summary plot noise2, so any other current plot means that the analysis
* made none, and the Error line voids the run.
strcmp noise_plot_missing $curplot noise2
if $noise_plot_missing <> 0
  echo "Error: the noise analysis made no noise plot; the current plot is $curplot"
end
