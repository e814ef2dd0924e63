"""The judge of gate G2 (unseen points), one file per concern; checks/judge_g2.py is its face
and says what G2 judges. Its files import each other only downward (settings; points, states;
library; process, devices; deck; sim, sta; verdict; explain, session), the checks' shared package
(checks/shared/) and the standard library: never another judge, nor savt's src/ or templates/.
"""
