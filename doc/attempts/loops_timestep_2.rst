Loops bench time step, attempt 2
================================

A 2 ns step ceiling in place of 5 ns, with the default tolerances. Slow stopped at ``nbias`` and
typical at ``ngm``; fast stopped at ``nbias`` too. With the lane's tolerances added as well, slow and
fast stopped at ``nbias``. Not kept.
