* Included right after a noise analysis, before which the bench sets
* plot_before_noise to $curplot. ngspice's KLU solver refuses .noise: it
* prints an error, makes no plot and still exits with code 0,
* so an unchanged current plot means that no noise plot was made. The
* Error line voids the run.
if $?plot_before_noise
  strcmp noise_plot_unchanged $curplot $plot_before_noise
  if $noise_plot_unchanged = 0
    echo "Error: the noise analysis made no noise plot; the current plot is still $curplot"
  end
  unset plot_before_noise
else
  echo "Error: plot_before_noise was not set before the noise analysis"
end
