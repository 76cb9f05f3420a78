# The harvest bench measured only the first PBAT opening of the invested period

The bench counts PBAT openings as the mean of a 0/1 edge vector times the number of points, and loops over the openings with `while k le openings`. In the invested period at tt the product came out just under 2 and printed as 2, so the loop stopped after the first opening, and the DELIVER_N opening never entered zcs_residual. The plain period's product happened to reach 2. Earlier runs were affected the same way.

Fix: the counts of openings and clocks are rounded to the nearest whole number before use.
