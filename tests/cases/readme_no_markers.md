# Amplifier

| old | table |
|---|---|
| 1 | 2 |
