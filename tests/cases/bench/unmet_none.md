# Figures not yet met (test copy: no rows)

| figure | target | now |
|---|---|---|
