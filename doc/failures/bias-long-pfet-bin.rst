Long pfet outside the kit's model range
=======================================

A w=0.42 l=20 pfet was first chosen as the weak start-up pull-up. At ss the kit's BSIM4
parameters for that size fail ngspice's parameter check (Pclm negative), which stops
the run. The pull-up is now two w=0.42 l=8 pfets in series, which stay inside the model's
checked range at every corner.

Shown by a transient of the bias cell alone at ss, 125 C.
