Loops bench time step, attempt 3
================================

``gmin=1e-10`` alone, with the default tolerances and the 5 ns ceiling. Fast ran to the end (settling
2.9 us), slow stopped at ``ngm`` and typical at ``nbias``. Not kept: the bench stays as it was, which
runs typical and fast to the end and stops at slow.
