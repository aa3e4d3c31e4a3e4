"""Main sizes of mobilerailguard from the plan's equations (architecture.md, "Budgets")."""
